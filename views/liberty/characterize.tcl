#!/usr/bin/env tclsh
# characterize.tcl -- Liberty (NLDM) views of our cells, simulated with ngspice from the
# C-only extracted netlists (build/<T>/ext/<prefix><cell>_pex.spice).
#
#   tclsh views/liberty/characterize.tcl cell TEMPLATE CELL CORNER OUTDIR ?key=value ...?
#       One cell, one corner, one ngspice session: writes OUTDIR/CELL.lib (the cell group
#       only) and keeps its deck and log under OUTDIR/CELL/.
#       keys (for running on other netlists, e.g. a kit cell): pex= lef= model= name=
#       leak=1: the leakage only: OUTDIR/CELL.lib holds the cell group with its leakage entries
#       alone (a fault job's damaged copy, checks/liberty_faults.tcl leakage); gmin=G: the
#       leakage at ngspice's gmin G instead of sim/sim.tcl's LEAK_GMIN (the same job: G = 1e-12,
#       ngspice's default, gives the figures issue 26 found in the library)
#   tclsh views/liberty/characterize.tcl lib TEMPLATE CORNER OUTLIB CELLFILE...
#       Library header + the cell groups, in the given order.
#
# Method (one ngspice session per cell and corner, so the models load once):
#   - grid: the kit's own 7 x 7 slew x load index of the kit cell its manifest names;
#   - one instance per arc; per grid point its load and input ramp are set with `alter` and a
#     transient is run: input 0-100 % in slew/0.6 (the 20-80 % slew is the index value, as the
#     kit's "ramp" driver waveform), rising at T1, falling at T2 = T1 + W, end at T1 + 2W;
#     points whose output has not settled, or whose fastest transition spans < 10 steps, are
#     run again with a longer window / finer step (see characterize_cell);
#   - delay 50 % in -> 50 % out; transition 20-80 % (kit thresholds);
#   - internal energy of an output edge = energy from the cell's supplies over the edge's
#     window minus 1/2 C_load Vout^2 (the kit's convention: its fall_power tends to
#     -1/2 C V^2 at large loads); pJ = mW x ns;
#   - pin capacitance = input charge over the edge window / input swing, at slew index 2 and
#     the smallest load; leakage = sum V*I of VPWR, VPB, VDDL at the DC point of each input
#     state, in nW, at the converged gmin (sim/sim.tcl LEAK_GMIN); cell_leakage_power = mean
#     over states (as the kit);
# Numbers are printed with %.7f (fixed precision): same inputs, same file.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] sequential.tcl]
if {![info exists ::env(PDK_ROOT)]} { lc::die "PDK_ROOT is not set" }

proc f7 {x} { format %.7f $x }
proc g {x} { format %.6g $x }
proc row {vals} { join [lmap v $vals { f7 $v }] ", " }

# ================================================================= cell mode
proc characterize_cell {tmpl cell cornername outdir opts} {
    # flip-flops (manifest ff): views/liberty/sequential.tcl
    if {[dict exists [ds::cells::manifest $cell] ff]} { return [seq::characterize $tmpl $cell $cornername $outdir $opts] }
    set C [sim::corner $cornername]
    set VDD [dict get $C vdd]; set TEMP [dict get $C temp]
    set info [lc::cellinfo $cell]
    # other netlists (e.g. a kit cell for validation) give all of pex= lef= name= subckt=
    set prefix [expr {[dict exists $opts subckt] ? "" : [lc::prefix $tmpl]}]
    set sub $prefix$cell
    set pex   [dict get [dict merge [list pex $lc::ROOT/build/$tmpl/ext/${sub}_pex.spice] $opts] pex]
    set lef   [dict get [dict merge [list lef $lc::ROOT/build/$tmpl/cells/$sub.lef] $opts] lef]
    set model [dict get [dict merge [list model [ds::cells::path $cell model]] $opts] model]
    if {[catch {lc::cell_logic $cell $model} logic]} { lc::die $logic }
    lassign $logic INS OUTS FNS
    set libname [dict get [dict merge [list name $sub] $opts] name]
    if {[dict exists $opts subckt]} { set sub [dict get $opts subckt] }
    foreach f [list $pex $lef] { if {![file readable $f]} { lc::die "cannot read $f" } }
    set ARCS [lc::arcs $INS $OUTS $FNS]
    set text [sim::spice_clean [sim::readfile $pex]]
    lassign [sim::subckt_info $text $sub] PORTS DEVS
    foreach p [concat $INS $OUTS] { if {$p ni $PORTS} { lc::die "$sub: pin $p of cells/$cell/model.v is not a port of $pex" } }
    set PG {}
    foreach p $PORTS {
        if {$p in [concat $INS $OUTS]} continue
        if {$p ni $sim::SUPPLY_PINS} { lc::die "$sub: port $p is neither a pin of the model nor a supply" }
        lappend PG $p
    }
    foreach p {VPWR VGND VPB VNB} { if {$p ni $PG} { lc::die "$sub: no $p port" } }
    set LS [dict exists $info ls]
    set VDDL [dict get $C vddl]
    set LOWPINS [expr {$LS ? [dict get $info lowpins] : {}}]
    if {$LS && "VDDL" ni $PG} { lc::die "$sub: level shifter without a VDDL port" }
    if {!$LS && "VDDL" in $PG} { lc::die "$sub: VDDL port but not a level shifter in the cell table" }
    # swing of each pin: low-supply inputs swing to VDDL
    foreach p [concat $INS $OUTS] { dict set SW $p [expr {$p in $LOWPINS ? $VDDL : $VDD}] }
    set area [lc::lef_area $lef $libname]

    set work [file join $outdir $cell]
    file delete -force $work; file mkdir $work
    set work [file normalize $work]
    set PEXSIM [file join $work pex_sim.spice]
    sim::writefile $PEXSIM $text
    set modelinc [sim::trimmed_deck [dict get $C section] $DEVS [file join $work models_trim.spice]]

    set LEAKONLY [dict exists $opts leak]
    if {$LEAKONLY} { set ARCS {} }
    if {[llength $ARCS]} {
        lassign [lc::kit_grid [dict get $info kit] $cornername] SLEWS LOADS
        # The kit's slews and loads plus their geometric midpoints: between the kit's widely
        # spaced slews bilinear interpolation missed a simulated delay by up to 9 %, between its
        # loads by 15 % where a delay is near zero (ds333 inv_4 ff cell_fall at 0.21 ns, 10.9 fF:
        # table 9.2 ps, simulated 10.6 ps; re-simulation check).
        set SLEWS [lc::with_midpoints $SLEWS]; set LOADS [lc::with_midpoints $LOADS]
    } else { set SLEWS {}; set LOADS {} }
    set NS [llength $SLEWS]; set NL [llength $LOADS]
    set CAPSLEW [expr {min(2, $NS - 1)}]

    # Points: one transient per arc x slew x load, all in one ngspice session (alter between
    # runs). Each starts with window W (input rises at T1, falls at T1+W, run ends at T1+2W)
    # and step cap tmax; a point is run again in a further session with a doubled window if its
    # output has not settled within 1 % of the rail before the next edge, and with a step of
    # 1/20 of its fastest output transition if that spans fewer than 10 steps (against 1/40:
    # < 1 % on transitions, inv_1 tt).
    set Wbase [expr {[dict get $C section] eq "ss" ? 3e-9 : 2e-9}]
    # A level shifter's edges are each measured from the DC state at the input's level before
    # it (an input held long), not one after the other: its VDDL-side nodes (limiters, mirrors)
    # creep for microseconds after an edge, so an edge 2-16 ns after the last one came 7-23 %
    # faster or slower than from a settled cell (ls_rcc_lh_1, ls_dcl_lh_1 at 1.2 V;
    # ls_vbuf_lvt_lh_1 at 0.60 V), and the re-simulation check, which starts from DC, differed.
    set DCSTART $LS
    # Below VDDL 0.70 V its delays grow about 10x per 100 mV (the model check's cycle grows
    # alike): its window starts that much longer (ls_rcc_lvt_lh_1 at ff -40 C, 0.60 V, had not
    # switched after three doublings of 2 ns).
    if {$LS && $VDDL < 0.7} { set Wbase [expr {$Wbase * 10 ** ((0.7 - $VDDL) / 0.1)}] }
    set P {}
    foreach a $ARCS {
        for {set s 0} {$s < $NS} {incr s} {
            set ramp [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]
            for {set l 0} {$l < $NL} {incr l} {
                dict set P [arc_key $a]_${s}_$l [list $a $s $l [expr {$ramp + $Wbase}] [expr {min(20e-12, max(1e-12, $ramp / 10))}]]
            }
        }
    }
    # A pilot first: the smallest slew at every load (the window and step above). Its output
    # transitions then give every other point its window and step (predict_points): the fixed
    # window and a step of 1/10 of the input ramp ran most points 5-20x longer than their output
    # needed, and reran four in five of them with a doubled window (inv_1 tt: 302 runs for 169
    # points). The rerun rules below still hold for every point. Against a reference with 4x
    # finer steps and longer windows both schemes are as close (delays and transitions within
    # 1 %, energies within 0.002 pJ; inv_1, buf_4, xor2_1 at tt) and this one is 2-2.5x faster.
    # The pilot's step starts at 20 ps: the rerun rule refines it where the output is faster.
    # A level shifter's points keep the fixed scheme: its edges, each from the DC state, draw
    # supply current from slow VDDL-side nodes long after the output has settled, and a step set
    # by the output alone put its energy 14 % off (ls_vbuf_lh_1 ss fall_power, against 4x finer).
    if {$DCSTART} {
        set pilot [dict keys $P]
    } else {
        set pilot [lmap n [dict keys $P] { expr {[lindex [dict get $P $n] 1] == 0 ? $n : [continue]} }]
        foreach n $pilot { dict set P $n [lreplace [dict get $P $n] 4 4 20e-12] }
    }
    set rest [lmap n [dict keys $P] { expr {$n in $pilot ? [continue] : $n} }]
    set R {}; set todo $pilot; set pass 0; set ms 0; set reruns 0
    while {1} {
        # One session for the leakage states (pass 0), then one per arc with only that arc's
        # instance: every instance in a deck is solved at every step of every transient, so a
        # 3-input cell's 8 leakage and 3 arc instances together made each point 6x slower.
        set runs {}
        if {$pass == 0} { lappend runs [list leak 1 {} {}] }
        foreach a $ARCS {
            set t [lmap n $todo { expr {[lindex [dict get $P $n] 0] eq $a ? $n : [continue]} }]
            if {[llength $t]} { lappend runs [list ${pass}_[arc_key $a] 0 [list $a] $t] }
        }
        # a rerun point's earlier numbers are dropped: all its values come from one run
        foreach n $todo { set R [dict remove $R {*}[dict keys $R *_[string tolower $n]]] }
        set dcwant {}
        foreach run $runs {
            lassign $run tag leak arcs t
            set r [simulate $work $tag $leak $sub $PORTS $PG $INS $OUTS $FNS $arcs $SLEWS $LOADS $VDD $VDDL $TEMP $SW $modelinc $PEXSIM $P $t $DCSTART]
            incr ms [dict get $r ms]
            set R [dict merge $R [dict get $r raw]]
            lappend dcwant {*}[dict get $r dcwant]
        }
        if {$pass == 0} { check_dc $sub $INS $R $dcwant }
        set again {}
        foreach n $todo {
            lassign [dict get $P $n] a s l W tmax
            lassign [point_quality $sub $n $a $R $SW] settled mintr
            set W2 $W; set t2 $tmax
            if {!$settled} { set W2 [expr {2 * $W}] }
            if {$mintr < 10 * $tmax && $tmax > 0.25e-12} { set t2 [expr {max(0.25e-12, $mintr / 20)}] }
            if {$W2 != $W || $t2 != $tmax} { dict set P $n [list $a $s $l $W2 $t2]; lappend again $n }
        }
        incr pass
        if {![llength $again]} {
            if {![llength $rest]} break
            set P [predict_points $sub $P $R $rest $SLEWS $CAPSLEW]
            set todo $rest; set rest {}; set reruns 0
            continue
        }
        incr reruns
        if {$reruns > 3} { lc::die "$sub $cornername: points not settled or not resolved after 3 reruns: [lrange $again 0 4]" }
        set todo $again
    }
    set M [results $sub $INS $ARCS $SLEWS $LOADS $CAPSLEW $VDD $VDDL $SW $P $R]
    set res [list ms $ms]
    set W "[llength [dict keys $P]] points, $pass passes,"

    # ---------------------------------------------------------- Liberty text of the cell
    set L {}
    lappend L "    cell (\"$libname\") \{"
    set leaks {}
    foreach s [sim::states $INS] {
        set k [state_key $s]
        set pw [expr {[dict get $M leak_$k] * 1e9}]
        lappend leaks $pw
        if {[llength $INS]} {
            lappend L "        leakage_power () \{" "            value : [f7 $pw];" "            when : \"[lc::when_expr $s]\";" "        \}"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks]}]
    if {$LEAKONLY} {
        lappend L "        cell_leakage_power : [f7 $mean];" "    \}"
        sim::writefile [file join $outdir $cell.lib] "[join $L \n]\n"
        puts "LIB $tmpl $cell $cornername: leakage only, gmin [sim::leak_gmin]"
        return
    }
    lappend L "        area : [f7 $area];"
    lappend L "        cell_leakage_power : [f7 $mean];"
    if {$LS} {
        lappend L "        is_level_shifter : true;" "        level_shifter_type : [dict get $info ls];"
    }
    set pgtype {VPWR primary_power VGND primary_ground VPB nwell VNB pwell VDDL primary_power}
    foreach p [lsort $PG] {
        lappend L "        pg_pin (\"$p\") \{" "            pg_type : \"[dict get $pgtype $p]\";"
        switch $p {
            VPB - VNB { lappend L "            physical_connection : \"device_layer\";" }
            VPWR { lappend L "            related_bias_pin : \"VPB\";" }
            VGND { lappend L "            related_bias_pin : \"VNB\";" }
        }
        lappend L "            voltage_name : \"$p\";" "        \}"
    }
    foreach i $INS {
        set cr [dict get $M cin_rise_$i]; set cf [dict get $M cin_fall_$i]
        set rp [expr {$i in $LOWPINS ? [dict get $info lowsupply] : "VPWR"}]
        lappend L "        pin (\"$i\") \{"
        lappend L "            capacitance : [f7 [expr {($cr + $cf) / 2}]];"
        lappend L "            direction : \"input\";"
        lappend L "            fall_capacitance : [f7 $cf];"
        if {$i in $LOWPINS} {
            lappend L "            input_signal_level : \"[dict get $info lowsupply]\";" "            level_shifter_data_pin : true;"
        }
        lappend L "            max_transition : [f7 [lc::greatest $SLEWS]];"
        lappend L "            related_ground_pin : \"VGND\";"
        lappend L "            related_power_pin : \"$rp\";"
        lappend L "            rise_capacitance : [f7 $cr];"
        lappend L "        \}"
    }
    set idx1 "index_1(\"[row $SLEWS]\");"
    set idx2 "index_2(\"[row $LOADS]\");"
    set pdf "(!VPWR + VGND)"
    if {$LS} { set pdf "(![dict get $info lowsupply] + !VPWR + VGND)" }
    foreach o $OUTS {
        lappend L "        pin (\"$o\") \{"
        lappend L "            direction : \"output\";"
        lappend L "            function : \"([dict get $FNS $o])\";"
        set oarcs [lsearch -all -inline -index 0 -exact $ARCS $o]
        foreach a $oarcs {
            lassign $a - i sense
            lappend L "            internal_power () \{"
            foreach {edge grp} {fall fall_power rise rise_power} {
                lappend L "                $grp (\"power_outputs_1\") \{" "                    $idx1" "                    $idx2"
                lappend L {*}[values_lines $M e_${edge}_[arc_key $a] $NS $NL "                    "]
                lappend L "                \}"
            }
            lappend L "                related_pin : \"$i\";" "            \}"
        }
        if {[llength $oarcs]} {
            # the greatest load characterized, and the greatest transition of the pin's tables
            lappend L "            max_capacitance : [f7 [lc::greatest $LOADS]];"
            set trs {}
            foreach a $oarcs {
                foreach edge {rise fall} {
                    for {set s 0} {$s < $NS} {incr s} { for {set l 0} {$l < $NL} {incr l} {
                        lappend trs [dict get $M tr_${edge}_[arc_key $a]_${s}_$l]
                    } }
                }
            }
            lappend L "            max_transition : [f7 [lc::greatest $trs]];"
        }
        lappend L "            power_down_function : \"$pdf\";"
        lappend L "            related_ground_pin : \"VGND\";"
        lappend L "            related_power_pin : \"VPWR\";"
        foreach a $oarcs {
            lassign $a - i sense
            lappend L "            timing () \{"
            foreach {grp key} {cell_fall d_fall cell_rise d_rise fall_transition tr_fall rise_transition tr_rise} {
                lappend L "                $grp (\"del_1_${NS}_${NL}\") \{" "                    $idx1" "                    $idx2"
                lappend L {*}[values_lines $M ${key}_[arc_key $a] $NS $NL "                    "]
                lappend L "                \}"
            }
            lappend L "                related_pin : \"$i\";"
            lappend L "                timing_sense : \"$sense\";"
            lappend L "                timing_type : \"combinational\";"
            if {[llength [lindex $a 3]]} { lappend L "                when : \"[lc::when_expr [lindex $a 3]]\";" }
            lappend L "            \}"
        }
        lappend L "        \}"
    }
    lappend L "    \}"
    sim::writefile [file join $outdir $cell.lib] "[join $L \n]\n"
    puts "LIB $tmpl $cell $cornername: [llength $ARCS] arcs, ${NS}x$NL grid, $W [dict get $res ms] ms ngspice"
}

proc state_key {s} { if {![dict size $s]} { return none }; join [dict values $s] "" }
proc arc_key {a} { return "[lindex $a 0]_[lindex $a 1]_[string range [lindex $a 2] 0 2]" }
proc values_lines {M key NS NL ind} {
    set out {}
    for {set s 0} {$s < $NS} {incr s} {
        set r [row [lmap l [lseq $NL] { dict get $M ${key}_${s}_$l }]]
        lappend out [expr {$s == 0 ? "${ind}values(\"$r\"" : "${ind}    \"$r\""}]
        if {$s < $NS - 1} { lset out end "[lindex $out end], \\" } else { lset out end "[lindex $out end]);" }
    }
    return $out
}
proc lseq {n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o $i }; return $o }

# One ngspice session (files deckTAG.spice, ngspiceTAG.log): with LEAK the leakage states
# (leak_run), else a transient for each point in TODO, with the arc's instance's load and input
# ramp altered before each.
# Measures over an edge's window W (1 or 2) from TA to TB: the charge from the supplies and
# into the input, and the output at the window's end (settled before the next edge).
proc window_meas {w ta tb ak n PG out} {
    set m [list "meas tran qp${w}_$n integ i(VP_$ak) from=[g $ta] to=[g $tb]"]
    if {"VDDL" in $PG} { lappend m "meas tran ql${w}_$n integ i(VDL_$ak) from=[g $ta] to=[g $tb]" }
    lappend m "meas tran qi${w}_$n integ i(VI_$ak) from=[g $ta] to=[g $tb]" "meas tran vs${w}_$n find v($out) at=[g [expr {$tb - 1e-12}]]"
    return $m
}
# DCSTART 1: the rising and the falling input edge in two runs, each from the DC state.
proc simulate {work tag leak sub PORTS PG INS OUTS FNS ARCS SLEWS LOADS VDD VDDL TEMP SW modelinc PEXSIM P todo {DCSTART 0}} {
    set T0 0.2e-9
    set d {}
    lappend d "* characterize.tcl: $sub, VDD=$VDD VDDL=$VDDL T=$TEMP, run $tag"
    if {$leak} { return [leak_run $work $sub $PORTS $PG $INS $OUTS $FNS $VDD $VDDL $TEMP $SW $modelinc $PEXSIM] }
    lappend d $modelinc ".include \"$PEXSIM\"" ".temp [g $TEMP]" ".options method=gear"
    lappend d "VPBS vpbs 0 DC [g $VDD]" "VHI vhi 0 DC [g $VDD]" "VHIL vhil 0 DC [g $VDDL]"
    set ctl {}; set dcwant {}
    # ---- one instance per arc; its load and input ramp are altered per point
    foreach a $ARCS {
        lassign $a o i sense side
        set ak [arc_key $a]
        set conn {}
        foreach p $PORTS {
            switch -- $p {
                VPWR { lappend conn p_$ak; lappend d "VP_$ak p_$ak 0 DC [g $VDD]" }
                VDDL { lappend conn dl_$ak; lappend d "VDL_$ak dl_$ak 0 DC [g $VDDL]" }
                VPB { lappend conn vpbs }
                VGND - VNB { lappend conn 0 }
                default {
                    if {$p eq $i} {
                        lappend conn in_$ak
                        lappend d "VI_$ak in_$ak 0 PULSE(0 [g [dict get $SW $i]] 1 1p 1p 1 10)"
                    } elseif {$p in $INS} {
                        lappend conn [expr {[dict get $side $p] ? ([dict get $SW $p] == $VDD ? "vhi" : "vhil") : "0"}]
                    } else {
                        lappend conn o_${ak}_$p
                        lappend d "CL_${ak}_$p o_${ak}_$p 0 [g [expr {[lindex $LOADS 0] * 1e-12}]]"
                    }
                }
            }
        }
        lappend d "X_$ak [join $conn] $sub"
    }
    foreach n $todo {
        lassign [dict get $P $n] a s l W tmax
        lassign $a o i sense
        set ak [arc_key $a]
        set vin [dict get $SW $i]; set vout [dict get $SW $o]
        set ramp [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]
        set T1 $T0; set T2 [expr {$T1 + $W}]; set T3 [expr {$T2 + $W}]
        set out o_${ak}_$o
        lappend ctl "alter CL_${ak}_$o = [g [expr {[lindex $LOADS $l] * 1e-12}]]"
        set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set oe2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        set hin [g [expr {$vin / 2}]]; set hout [g [expr {$vout / 2}]]
        set lo [g [expr {0.2 * $vout}]]; set hi [g [expr {0.8 * $vout}]]
        set m1 [list "meas tran d_${oe1}_$n trig v(in_$ak) val=$hin rise=1 targ v($out) val=$hout $oe1=1" \
                     "meas tran tr_${oe1}_$n trig v($out) val=[expr {$oe1 eq "rise" ? $lo : $hi}] $oe1=1 targ v($out) val=[expr {$oe1 eq "rise" ? $hi : $lo}] $oe1=1"]
        set m2 [list "meas tran d_${oe2}_$n trig v(in_$ak) val=$hin fall=1 targ v($out) val=$hout $oe2=1" \
                     "meas tran tr_${oe2}_$n trig v($out) val=[expr {$oe2 eq "rise" ? $lo : $hi}] $oe2=1 targ v($out) val=[expr {$oe2 eq "rise" ? $hi : $lo}] $oe2=1"]
        set windows [list 1 $T1 $T2 2 $T2 $T3]
        if {$DCSTART} {
            # the rising edge from the DC state with the input low, then (a second run) the
            # falling edge from the DC state with it high; both windows [T1, T2]
            lappend ctl "alter @VI_$ak\[pulse\] = \[ 0 [g $vin] [g $T1] [g $ramp] [g $ramp] [g [expr {2 * $W}]] 1 \]"
            lappend ctl "tran 1p [g $T2] 0 @TMAX[g $tmax]@" {*}$m1 {*}[window_meas 1 $T1 $T2 $ak $n $PG $out]
            lappend ctl "destroy all"
            lappend ctl "alter @VI_$ak\[pulse\] = \[ [g $vin] 0 [g $T1] [g $ramp] [g $ramp] [g [expr {2 * $W}]] 1 \]"
            lappend ctl "tran 1p [g $T2] 0 @TMAX[g $tmax]@" {*}$m2 {*}[window_meas 2 $T1 $T2 $ak $n $PG $out]
        } else {
            lappend ctl "alter @VI_$ak\[pulse\] = \[ 0 [g $vin] [g $T1] [g $ramp] [g $ramp] [g [expr {$W - $ramp}]] 1 \]"
            lappend ctl "tran 1p [g $T3] 0 @TMAX[g $tmax]@" {*}$m1 {*}$m2
            foreach {w ta tb} $windows { lappend ctl {*}[window_meas $w $ta $tb $ak $n $PG $out] }
        }
        lappend ctl "destroy all"
    }
    lappend d ".control" "set noaskquit" "set numdgt=10" "option numdgt=10"
    lappend d {*}$ctl
    lappend d "echo CHARACTERIZE_DONE" "quit" ".endc" ".end"
    # a threshold not reached within a window is not an error here: the point is run again with
    # a longer window, and every value must be there in the end (rget)
    set allow {^Error: measure\s+\S+\s+(trig|targ)\((TRIG|TARG)\) : out of interval$|^meas tran \S+ .* failed!$}
    set t0 [clock milliseconds]
    # ngspice now and then stops a run with "Timestep too small" at a time with nothing
    # happening (seen at 16.2 ns with 1 ps steps, fine at 0.9 ps and 2 ps): the session is then
    # repeated with every step cap times 0.9, at most twice (the same inputs fail the same way,
    # so the result stays reproducible).
    set deck [join $d \n]
    for {set try 0} {$try < 3} {incr try} {
        set f [expr {0.9 ** $try}]
        set text ""; set pos 0
        foreach {m x} [regexp -all -inline -indices {@TMAX([^@]+)@} $deck] {
            append text [string range $deck $pos [expr {[lindex $m 0] - 1}]] [g [expr {[string range $deck {*}$x] * $f}]]
            set pos [expr {[lindex $m 1] + 1}]
        }
        append text [string range $deck $pos end]
        sim::writefile [file join $work deck$tag.spice] "$text
"
        if {![catch {sim::run_ngspice $work deck$tag.spice CHARACTERIZE_DONE $allow} log]} break
        if {![string match "*Timestep too small*" $log]} { lc::die "$sub: $log" }
    }
    if {$try == 3} { lc::die "$sub: $log" }
    file rename -force [file join $work ngspice.log] [file join $work ngspice$tag.log]
    set ms [expr {[clock milliseconds] - $t0}]
    set R {}
    foreach l [split $log "\n"] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $l -> nm v]} { dict set R [string tolower $nm] $v }
    }
    return [list raw $R ms $ms dcwant $dcwant]
}
# The leakage session (tag leak): the cell once, its inputs and supplies on DC sources, the DC
# point of each input state at the converged gmin (sim::leak_dc): leak_<state> = V x I of VPWR,
# VPB and VDDL (W), lv_<state>_<output> its level (check_dc: the function's value).
proc leak_run {work sub PORTS PG INS OUTS FNS VDD VDDL TEMP SW modelinc PEXSIM} {
    set d [list "* characterize.tcl: $sub, VDD=$VDD VDDL=$VDDL T=$TEMP, leakage" $modelinc ".include \"$PEXSIM\"" ".temp [g $TEMP]"]
    set conn {}
    foreach p $PORTS {
        switch -- $p {
            VPWR { lappend conn lp; lappend d "VLP lp 0 DC [g $VDD]" }
            VPB  { lappend conn lb; lappend d "VLB lb 0 DC [g $VDD]" }
            VDDL { lappend conn ll; lappend d "VLL ll 0 DC [g $VDDL]" }
            VGND - VNB { lappend conn 0 }
            default {
                if {$p in $INS} { lappend conn li_$p; lappend d "VLI_$p li_$p 0 DC 0" } else { lappend conn lo_$p; lappend d "CLO_$p lo_$p 0 1f" }
            }
        }
    }
    lappend d "XL [join $conn] $sub"
    set e "-([g $VDD]*i(VLP)+[g $VDD]*i(VLB)"
    if {"VDDL" in $PG} { append e "+[g $VDDL]*i(VLL)" }
    set meas [list leak "$e)"]
    foreach o $OUTS { lappend meas lv_[string tolower $o] "v(lo_$o)" }
    set states {}; set dcwant {}
    foreach s [sim::states $INS] {
        set k [state_key $s]
        set set {}
        dict for {p v} $s { dict set set VLI_$p [g [expr {$v * [dict get $SW $p]}]] }
        lappend states [dict create key s$k set $set]
        # the DC level must be the function's value (a wrong model or netlist stops here)
        foreach o $OUTS { lappend dcwant [list lv_${k}_$o [expr {[sim::feval [dict get $FNS $o] $s] * [dict get $SW $o]}] [dict get $SW $o]] }
    }
    set t0 [clock milliseconds]
    if {[catch {sim::leak_dc $work leak $d $states $meas} L]} { lc::die "$sub: $L" }
    set R {}
    dict for {k ms} [dict get $L 1] {
        set k [string range $k 1 end]
        dict set R leak_$k [dict get $ms leak]
        foreach o $OUTS { dict set R [string tolower lv_${k}_$o] [dict get $ms lv_[string tolower $o]] }
    }
    return [list raw $R ms [expr {[clock milliseconds] - $t0}] dcwant $dcwant]
}
proc rget {R sub nm} {
    set nm [string tolower $nm]
    if {![dict exists $R $nm]} { lc::die "$sub: measurement $nm missing (output did not switch?)" }
    return [dict get $R $nm]
}
proc check_dc {sub INS R dcwant} {
    foreach s [sim::states $INS] { rget $R $sub leak_[state_key $s] }
    foreach w $dcwant {
        lassign $w nm want sw
        set v [rget $R $sub $nm]
        if {abs($v - $want) > 0.1 * $sw} { lc::die "$sub: DC output $nm = $v V, the function gives [g $want] V" }
    }
}
# -> {settled fastest_transition_in_s}
# Window and step of each point in REST from the pilot point of its arc and load (the smallest
# slew, run and settled): the output's slower transition there sets the window (the input ramp
# plus 0.1 ns plus five such transitions: an RC output settles to 1 % of the rail in 3.3 of its
# 20-80 % times after its 50 % point), its faster one the step (1/20 of it, 20 ps at most; the
# point's own transitions are no faster, the input ramp being slower). Not for level shifters
# (characterize_cell runs all their points in the first phase).
proc predict_points {sub P R rest SLEWS capslew} {
    foreach n $rest {
        lassign [dict get $P $n] a s l W tmax
        set n0 [arc_key $a]_0_$l
        set trs [expr {max([rget $R $sub tr_rise_$n0], [rget $R $sub tr_fall_$n0])}]
        set trf [expr {min([rget $R $sub tr_rise_$n0], [rget $R $sub tr_fall_$n0])}]
        set ramp [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]
        set W [expr {$ramp + 0.1e-9 + 5 * $trs}]
        # a slow input ramp slows the output too: a quarter of the ramp's 20-80 % slew at least
        set tmax [expr {min(20e-12, max(0.25e-12, max($trf, 0.25 * [lindex $SLEWS $s] * 1e-9) / 20))}]
        # the pin capacitance's point integrates the input's current over its ramp: 10 steps
        # on the ramp at least (its charge within 0.1 % of 40 steps; 1.7 % off with 3, buf_4)
        # and the window of the fixed scheme: charge still flows after the output has settled
        if {$s == $capslew && $l == 0} { set tmax [expr {min($tmax, $ramp / 10)}]; set W [lindex [dict get $P $n] 3] }
        dict set P $n [list $a $s $l $W $tmax]
    }
    return $P
}
proc point_quality {sub n a R SW} {
    lassign $a o i sense
    set vout [dict get $SW $o]
    # a measurement missing (the output did not reach a threshold in the window): too short
    foreach q {vs1 vs2 tr_rise tr_fall d_rise d_fall} { if {![dict exists $R [string tolower ${q}_$n]]} { return {0 1} } }
    set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set settled 1
    foreach w {1 2} {
        set want [expr {($w == 1) == ($oe1 eq "rise") ? $vout : 0}]
        if {abs([rget $R $sub vs${w}_$n] - $want) > 0.01 * $vout} { set settled 0 }
    }
    set tr [expr {min([rget $R $sub tr_rise_$n], [rget $R $sub tr_fall_$n])}]
    if {$tr <= 0} { lc::die "$sub: transition of $n <= 0" }
    return [list $settled $tr]
}
# Raw ngspice numbers -> Liberty units (ns, pF, pJ, nW).
proc results {sub INS ARCS SLEWS LOADS CAPSLEW VDD VDDL SW P R} {
    set M {}
    foreach s [sim::states $INS] { dict set M leak_[state_key $s] [rget $R $sub leak_[state_key $s]] }
    foreach a $ARCS {
        lassign $a o i sense
        set ak [arc_key $a]
        set vin [dict get $SW $i]; set vout [dict get $SW $o]
        set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        for {set s 0} {$s < [llength $SLEWS]} {incr s} {
            for {set l 0} {$l < [llength $LOADS]} {incr l} {
                set n ${ak}_${s}_$l
                foreach q {d_rise d_fall tr_rise tr_fall} { dict set M ${q}_$n [expr {[rget $R $sub ${q}_$n] * 1e9}] }
                set half [expr {0.5 * [lindex $LOADS $l] * 1e-12 * $vout * $vout}]
                foreach w {1 2} {
                    set e [expr {-$VDD * [rget $R $sub qp${w}_$n]}]
                    # VDDL's energy too (R's names are lower case: a level shifter's VDDL term
                    # was dropped before, 3-5 % of its internal power at tt)
                    if {[dict exists $R [string tolower ql${w}_$n]]} { set e [expr {$e - $VDDL * [rget $R $sub ql${w}_$n]}] }
                    set edge [expr {($w == 1) == ($oe1 eq "rise") ? "rise" : "fall"}]
                    # J -> pJ
                    dict set M e_${edge}_$n [expr {($e - $half) * 1e12}]
                }
                if {$s == $CAPSLEW && $l == 0 && ![dict exists $M cin_rise_$i]} {
                    # charge into the pin (the source current is negative when it delivers), F -> pF
                    foreach w {1 2} edge {rise fall} {
                        dict set M cin_${edge}_$i [expr {abs([rget $R $sub qi${w}_$n]) / $vin * 1e12}]
                    }
                }
            }
        }
    }
    return $M
}

# ================================================================= lib mode
proc write_lib {tmpl cornername outlib frags} {
    set C [sim::corner $cornername]
    set cn [dict get $C name]; set VDD [dict get $C vdd]
    set lib "drawshift_${tmpl}_$cn"
    set ls 0
    foreach f $frags { if {[string match {*is_level_shifter*} [sim::readfile $f]]} { set ls 1 } }
    set H {}
    lappend H "/* $lib: drawshift $tmpl cells characterized by views/liberty/characterize.tcl with ngspice"
    lappend H "   from the C-only extracted netlists; kit models section [dict get $C section], [f7 $VDD] V, [dict get $C temp] C. */"
    lappend H "library (\"$lib\") \{"
    lappend H "    technology(\"cmos\");" "    delay_model : \"table_lookup\";" "    bus_naming_style : \"%s\[%d\]\";"
    lappend H "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    leakage_power_unit : \"1nW\";" "    current_unit : \"1mA\";"
    lappend H "    pulling_resistance_unit : \"1kohm\";" "    capacitive_load_unit(1.0000000000, \"pf\");"
    lappend H "    default_cell_leakage_power : 0.0000000;" "    default_fanout_load : 1.0000000;"
    lappend H "    default_inout_pin_cap : 0.0000000;" "    default_input_pin_cap : 0.0000000;" "    default_output_pin_cap : 0.0000000;"
    lappend H "    default_max_transition : 1.5000000;" "    default_operating_conditions : \"$cn\";"
    lappend H "    operating_conditions (\"$cn\") \{" "        voltage : [f7 $VDD];" "        process : 1.0000000;"
    lappend H "        temperature : [f7 [dict get $C temp]];" "        tree_type : \"balanced_tree\";" "    \}"
    # Templates sized as the tables: 13 slews by 13 loads (the kit's 7 of each and their midpoints).
    set i13 [join [lmap i [lseq 13] {expr {$i + 1}}] ", "]
    lappend H "    power_lut_template (\"power_outputs_1\") \{" "        variable_1 : \"input_transition_time\";"
    lappend H "        variable_2 : \"total_output_net_capacitance\";" "        index_1(\"$i13\");" "        index_2(\"$i13\");" "    \}"
    lappend H "    lu_table_template (\"del_1_13_13\") \{" "        variable_1 : \"input_net_transition\";"
    lappend H "        variable_2 : \"total_output_net_capacitance\";" "        index_1(\"$i13\");" "        index_2(\"$i13\");" "    \}"
    # flip-flops: constraint tables (the kit's 3 x 3 slews), pulse widths and input-pin power
    lappend H "    lu_table_template (\"vio_3_3\") \{" "        variable_1 : \"related_pin_transition\";" "        variable_2 : \"constrained_pin_transition\";"
    lappend H "        index_1(\"1, 2, 3\");" "        index_2(\"1, 2, 3\");" "    \}"
    lappend H "    lu_table_template (\"mpw_3\") \{" "        variable_1 : \"related_pin_transition\";" "        index_1(\"1, 2, 3\");" "    \}"
    set i7 [join [lmap i [lseq 7] {expr {$i + 1}}] ", "]
    lappend H "    power_lut_template (\"pwr_in_7\") \{" "        variable_1 : \"input_transition_time\";" "        index_1(\"$i7\");" "    \}"
    lappend H "    power_lut_template (\"power_outputs_7\") \{" "        variable_1 : \"input_transition_time\";"
    lappend H "        variable_2 : \"total_output_net_capacitance\";" "        index_1(\"$i7\");" "        index_2(\"$i7\");" "    \}"
    lappend H "    lu_table_template (\"del_1_7_7\") \{" "        variable_1 : \"input_net_transition\";"
    lappend H "        variable_2 : \"total_output_net_capacitance\";" "        index_1(\"$i7\");" "        index_2(\"$i7\");" "    \}"
    lappend H "    voltage_map(\"VPWR\", [f7 $VDD]);" "    voltage_map(\"VGND\", 0.0000000);"
    lappend H "    voltage_map(\"VPB\", [f7 $VDD]);" "    voltage_map(\"VNB\", 0.0000000);"
    if {$ls} { lappend H "    voltage_map(\"VDDL\", [f7 [dict get $C vddl]]);" }
    foreach {k v} {input_threshold_pct_fall 50 input_threshold_pct_rise 50 output_threshold_pct_fall 50 output_threshold_pct_rise 50
                   slew_derate_from_library 1 slew_lower_threshold_pct_fall 20 slew_lower_threshold_pct_rise 20
                   slew_upper_threshold_pct_fall 80 slew_upper_threshold_pct_rise 80} {
        lappend H "    $k : [f7 $v];"
    }
    lappend H "    nom_process : 1.0000000;" "    nom_temperature : [f7 [dict get $C temp]];" "    nom_voltage : [f7 $VDD];"
    set body [join [lmap f $frags { string trimright [sim::readfile $f] }] "\n\n"]
    sim::writefile $outlib "[join $H \n]\n\n$body\n\}\n"
    puts "LIB $outlib: [llength $frags] cells"
}

# ================================================================= main
set mode [lindex $argv 0]
switch -- $mode {
    cell {
        if {[llength $argv] < 5} { lc::die "usage: characterize.tcl cell TEMPLATE CELL CORNER OUTDIR ?pex=..? ?lef=..? ?model=..? ?name=..? ?subckt=..? ?leak=1? ?gmin=G?" }
        lassign $argv - tmpl cell corner outdir
        set opts {}
        foreach a [lrange $argv 5 end] {
            if {![regexp {^(pex|lef|model|name|subckt|leak|gmin)=(.+)$} $a -> k v]} { lc::die "bad option $a" }
            dict set opts $k $v
        }
        if {[dict exists $opts gmin]} {
            if {![string is double -strict [dict get $opts gmin]]} { lc::die "gmin must be a number" }
            set sim::LEAK_GMIN [dict get $opts gmin]
        }
        file mkdir $outdir
        if {[catch {characterize_cell $tmpl $cell $corner $outdir $opts} err]} { lc::die "$cell $corner: $err" }
    }
    lib {
        if {[llength $argv] < 5} { lc::die "usage: characterize.tcl lib TEMPLATE CORNER OUTLIB CELLFILE..." }
        lassign $argv - tmpl corner outlib
        foreach f [lrange $argv 4 end] { if {![file readable $f]} { lc::die "cannot read $f" } }
        file mkdir [file dirname $outlib]
        if {[catch {write_lib $tmpl $corner $outlib [lrange $argv 4 end]} err]} { lc::die $err }
    }
    default { lc::die "usage: characterize.tcl cell|lib ..." }
}
