#!/usr/bin/env tclsh
# dynamic.tcl -- the characterizer's views of the pulsed latches, the pulse generator (manifest
# latch or pulse) and every cell that states dynamic limits (manifest limits: the TSPC flops,
# characterized as flip-flops by sequential.tcl). Its own entry point, so that adding it
# re-characterizes no other cell: the Makefile runs it for those cells only
# (views/liberty/liberty.mk), as
#   tclsh views/liberty/dynamic.tcl cell TEMPLATE CELL CORNER OUTDIR
# and characterize.tcl's lib mode joins its fragments with the others. It reuses the flip-flop
# machinery of sequential.tcl (sessions, clock-to-Q, leakage, constraint searches): same
# netlists, corners, model deck and ngspice runner (sim/sim.tcl).
#
# A latch (transparent while its enable is high): the latch group (enable, data_in); the enable
#   to Q arc (timing_type rising_edge: D set while the enable is low, Q follows at its rise) on
#   the kit's 7 x 7 grid, with its energies and the pin capacitances (seq::clock_to_q); leakage;
#   setup_falling and hold_falling of D against the enable's fall (rise and fall constraints:
#   the smallest time at which Q ends at the value D had when the enable fell, on the kit's
#   3 x 3 slew grid); the enable's min_pulse_width (high: the narrowest pulse after which Q
#   ends right). Not characterized: the transparent D to Q arc (a pulsed latch is open for its
#   pulse only; STA times it from the enable's edges).
# A pulse generator (a high pulse on its output at each rising clock): the pin attribute
#   pulse_clock : rise_triggered_high_pulse; two arcs from the clock's rise on the 7 x 7 grid:
#   to the output's rise (positive_unate, combinational_rise) and to its fall, the pulse's end
#   (negative_unate, combinational_fall); the energy of one clock cycle (both clock edges and
#   the pulse) from VPWR less the load's C V^2, all on the rising arc; the clock's pin capacitance; leakage (the mean of CLK low and high, seq::held_leakage).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] sequential.tcl]
if {![info exists ::env(PDK_ROOT)]} { lc::die "PDK_ROOT is not set" }
# the number formats and helpers sequential.tcl uses, as characterize.tcl defines them (that
# file runs its own command line when sourced)
proc f7 {x} { format %.7f $x }
proc g {x} { format %.6g $x }
proc row {vals} { join [lmap v $vals { f7 $v }] ", " }
proc lseq {n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o $i }; return $o }

namespace eval lat {}

# ngspice now and then stops with "Timestep too small" where nothing happens (plat_1 at ss, one
# clock-to-Q point of a long window): such a session is run again with every transient's step
# cap at 0.9x, then 0.81x (as checks/liberty_resim.tcl does); other errors stop as before.
rename sim::run_ngspice sim::run_ngspice_once
proc sim::run_ngspice {dir deck mark {allow {^$}}} {
    set path [file join $dir $deck]; set orig [sim::readfile $path]
    foreach f {1.0 0.9 0.81} {
        set lines [lmap l [split $orig \n] {
            if {$f != 1.0 && [regexp {^tran (\S+) (\S+) 0 (\S+)$} $l -> st ts tm]} { format "tran %s %s 0 %.6g" $st $ts [expr {$tm * $f}] } else { set l }
        }]
        sim::writefile $path [join $lines \n]
        if {![catch {sim::run_ngspice_once $dir $deck $mark $allow} r]} { return $r }
        if {![string match -nocase "*timestep too small*" $r]} { break }
    }
    return -code error $r
}

# The constraint searches of a latch: setup_f and hold_f (D against the enable's fall) at every
# slew pair and polarity, mpw_high at each enable slew. seq::constraints runs them through
# seq::searches, seq::constraint_run and seq::range, which dispatch here for a latch context.
rename seq::searches seq::ff_searches
proc seq::searches {ctx} {
    if {![dict exists $ctx latch]} { return [seq::ff_searches $ctx] }
    set S {}
    foreach i {0 1 2} {
        foreach j {0 1 2} { foreach pol {rise fall} { lappend S [list setup_f $i $j $pol] [list hold_f $i $j $pol] } }
        foreach pol {rise fall} { lappend S [list mpw_high $i 0 $pol] }
    }
    return $S
}
rename seq::range seq::ff_range
proc seq::range {kind rc rd} {
    if {$kind ni {setup_f hold_f}} { return [seq::ff_range $kind $rc $rd] }
    list [expr {-0.8 - $rc - $rd}] [expr {1.2 + $rc + $rd}]
}
rename seq::constraint_run seq::ff_constraint_run
proc seq::constraint_run {ctx S x n load} {
    lassign $S kind i j pol
    if {$kind ni {setup_f hold_f}} { return [seq::ff_constraint_run $ctx $S $x $n $load] }
    dict with ctx {}
    set sl [seq::constraint_slews]
    set rc [expr {[lindex $sl $i] * 1e-9 / 0.6}]; set rd [expr {[lindex $sl $j] * 1e-9 / 0.6}]
    set W [expr {[seq::window $ctx [expr {max($rc, $rd)}]] + max($rc, $rd)}]
    set xs [expr {$x * 1e-9}]
    # the enable: a pulse at T0 (captures v0), then one from R1 - W that falls at R1 (the
    # related edge); v1 the value D has when it falls (setup: D moves to it x before R1; hold:
    # D has it from the low phase and moves back to v0 x after R1, the direction pol)
    set v1 [expr {($pol eq "rise") != ($kind eq "hold_f") ? $VDD : 0}]; set v0 [expr {$VDD - $v1}]
    set T0 [expr {0.2e-9 + $rc}]
    set R1 [expr {$T0 + 3 * $W}]
    set tstop [expr {$R1 + $W}]
    set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0] [list [expr {$R1 - $W}] $rc $VDD] [list $R1 $rc 0]]
    if {$kind eq "setup_f"} {
        set dd [list [list [expr {$R1 - $xs}] $rd $v1]]
    } else {
        set dd [list [list [expr {$T0 + 1.5 * $W}] $rd $v1] [list [expr {$R1 + $xs}] $rd $v0]]
    }
    set srcs [list $CLK [seq::pwl 0 $clk $tstop 4] $D [seq::pwl $v0 $dd $tstop 4]]
    set vh [g [expr {$VDD / 2}]]
    # Q's move to v1 after the second pulse opens (a number exists) and Q at the end
    set te [g [expr {$T0 + 1.75 * $W}]]
    set M [list "meas tran dq_$n trig v(n_[string tolower $CLK]) val=$vh rise=1 td=$te targ v(nq) val=$vh [expr {$v1 > 0 ? "rise" : "fall"}]=1 td=$te" \
                "meas tran qe_$n find v(nq) at=[g [expr {$tstop - 1e-12}]]"]
    list $srcs $tstop $seq::TMAXC $M $v1
}

# ---------------------------------------------------------------- a latch
proc lat::latch {tmpl cell cornername outdir} {
    lassign [lat::setup $tmpl $cell $cornername $outdir] ctx area SLEWS LOADS m
    set la [dict get $m latch]
    dict set ctx CLK [dict get $la enable]; dict set ctx D [dict get $la data_in]; dict set ctx latch 1
    set t0 [clock milliseconds]
    set c2q [seq::clock_to_q $ctx $SLEWS $LOADS]
    dict set c2q leak [seq::leakage $ctx]
    set con [seq::constraints $ctx [lindex $LOADS 0]]
    set ms [expr {[clock milliseconds] - $t0}]
    set L [lat::latch_liberty $ctx $area $SLEWS $LOADS $c2q $con]
    sim::writefile [file join $outdir $cell.lib] "[join $L \n]\n"
    puts "LIB $tmpl $cell $cornername: pulsed latch, ${ms} ms"
}

# The context of seq::session for CELL: {ctx area SLEWS LOADS manifest}.
proc lat::setup {tmpl cell cornername outdir} {
    set C [sim::corner $cornername]
    set m [ds::cells::manifest $cell]
    set sub [lc::prefix $tmpl]$cell
    set pex $lc::ROOT/build/$tmpl/ext/${sub}_pex.spice; set lef $lc::ROOT/build/$tmpl/cells/$sub.lef
    foreach f [list $pex $lef] { if {![file readable $f]} { lc::die "cannot read $f" } }
    lassign [sim::verilog_ports [sim::verilog_module [ds::cells::path $cell model] $cell]] INS OUTS
    if {[llength $OUTS] != 1} { lc::die "$cell: one output is supported, got $OUTS" }
    set text [sim::spice_clean [sim::readfile $pex]]
    lassign [sim::subckt_info $text $sub] PORTS DEVS
    foreach p [concat $INS $OUTS VPWR VGND VPB VNB] { if {$p ni $PORTS} { lc::die "$sub: no port $p" } }
    set work [file normalize [file join $outdir $cell]]
    file delete -force $work; file mkdir $work
    set PEXSIM [file join $work pex_sim.spice]
    sim::writefile $PEXSIM $text
    set modelinc [sim::trimmed_deck [dict get $C section] $DEVS [file join $work models_trim.spice]]
    lassign [lc::kit_grid [dict get $m kit hd] $cornername] SLEWS LOADS
    set ctx [dict create sub $sub PORTS $PORTS CLK [ds::cells::clock $cell] D "" Q [lindex $OUTS 0] CLR "" \
        VDD [dict get $C vdd] TEMP [dict get $C temp] modelinc $modelinc PEXSIM $PEXSIM work $work slow [expr {[dict get $C section] eq "ss"}]]
    list $ctx [lc::lef_area $lef $sub] $SLEWS $LOADS $m
}

# Liberty lines shared by both kinds: the cell's head (area, leakage) and its pg pins.
proc lat::head {sub area leak} {
    set L [list "    cell (\"$sub\") \{" "        area : [f7 $area];" "        cell_leakage_power : [f7 $leak];"]
    return $L
}
proc lat::pg_pins {} {
    set L {}
    foreach {p t} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend L "        pg_pin (\"$p\") \{" "            pg_type : \"$t\";"
        switch $p { VPB - VNB { lappend L "            physical_connection : \"device_layer\";" } VPWR { lappend L "            related_bias_pin : \"VPB\";" } VGND { lappend L "            related_bias_pin : \"VNB\";" } }
        lappend L "            voltage_name : \"$p\";" "        \}"
    }
    return $L
}
# values(..) lines of a table KEY_s_l over NS x NL from dict M
proc lat::values {M key NS NL} {
    set out {}
    for {set s 0} {$s < $NS} {incr s} {
        set r [row [lmap l [lseq $NL] { dict get $M ${key}_${s}_$l }]]
        lappend out [expr {$s == 0 ? "                    values(\"$r\"" : "                        \"$r\""}]
        lset out end "[lindex $out end][expr {$s < $NS - 1 ? ", \\" : ");"}]"
    }
    return $out
}

proc lat::latch_liberty {ctx area SLEWS LOADS c2q con} {
    dict with ctx {}
    set NS [llength $SLEWS]; set NL [llength $LOADS]; set sl [seq::constraint_slews]
    set idx1 "index_1(\"[row $SLEWS]\");"; set idx2 "index_2(\"[row $LOADS]\");"
    set L [lat::head $sub $area [dict get $c2q leak]]
    lappend L "        latch (\"IQ\",\"IQ_N\") \{" "            data_in : \"$D\";" "            enable : \"$CLK\";" "        \}"
    lappend L {*}[lat::pg_pins]
    set vio "index_1(\"[row $sl]\");"; set vio2 "index_2(\"[row $sl]\");"
    # the enable
    lappend L "        pin (\"$CLK\") \{"
    lappend L "            capacitance : [f7 [expr {([dict get $c2q cap_clk_rise] + [dict get $c2q cap_clk_fall]) / 2}]];"
    lappend L "            clock : \"true\";" "            direction : \"input\";"
    lappend L "            fall_capacitance : [f7 [dict get $c2q cap_clk_fall]];"
    lappend L "            internal_power () \{"
    foreach {edge grp} {fall fall_power rise rise_power} {
        lappend L "                $grp (\"pwr_in_$NS\") \{" "                    index_1(\"[row $SLEWS]\");"
        lappend L "                    values(\"[row [lmap s [lseq $NS] { dict get $c2q clk_${edge}_$s }]]\");" "                \}"
    }
    lappend L "            \}"
    lappend L "            max_transition : [f7 [lc::greatest $SLEWS]];" "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend L "            rise_capacitance : [f7 [dict get $c2q cap_clk_rise]];"
    lappend L "            timing () \{" "                rise_constraint (\"mpw_3\") \{" "                    $vio"
    lappend L "                    values(\"[row [lmap i {0 1 2} { dict get $con mpw_high_$i }]]\");" "                \}"
    lappend L "                related_pin : \"$CLK\";" "                timing_type : \"min_pulse_width\";" "            \}"
    lappend L "        \}"
    # D
    lappend L "        pin (\"$D\") \{"
    lappend L "            capacitance : [f7 [expr {([dict get $c2q cap_d_rise] + [dict get $c2q cap_d_fall]) / 2}]];"
    lappend L "            clock : \"false\";" "            direction : \"input\";"
    lappend L "            fall_capacitance : [f7 [dict get $c2q cap_d_fall]];"
    lappend L "            max_transition : [f7 [lc::greatest $SLEWS]];" "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend L "            rise_capacitance : [f7 [dict get $c2q cap_d_rise]];"
    foreach {kind tt} {setup_f setup_falling hold_f hold_falling} {
        lappend L "            timing () \{"
        foreach pol {fall rise} {
            lappend L "                ${pol}_constraint (\"vio_3_3\") \{" "                    $vio" "                    $vio2"
            foreach i {0 1 2} {
                set r [join [lmap j {0 1 2} { f7 [dict get $con ${kind}_${pol}_${i}_$j] }] ", "]
                lappend L [expr {$i == 0 ? "                    values(\"$r\"" : "                        \"$r\""}]
                lset L end "[lindex $L end][expr {$i < 2 ? ", \\" : ");"}]"
            }
            lappend L "                \}"
        }
        lappend L "                related_pin : \"$CLK\";" "                timing_type : \"$tt\";" "            \}"
    }
    lappend L "        \}"
    # Q
    set maxtr [lc::greatest [dict values [dict filter $c2q key tr_*]]]
    lappend L "        pin (\"$Q\") \{" "            direction : \"output\";" "            function : \"IQ\";"
    lappend L "            internal_power () \{"
    foreach {edge grp} {fall fall_power rise rise_power} {
        lappend L "                $grp (\"power_outputs_$NS\") \{" "                    $idx1" "                    $idx2" {*}[lat::values $c2q e_$edge $NS $NL] "                \}"
    }
    lappend L "                related_pin : \"$CLK\";" "            \}"
    lappend L "            max_capacitance : [f7 [lc::greatest $LOADS]];" "            max_transition : [f7 $maxtr];"
    lappend L "            power_down_function : \"(!VPWR + VGND)\";" "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend L "            timing () \{"
    foreach {grp key} {cell_fall d_fall cell_rise d_rise fall_transition tr_fall rise_transition tr_rise} {
        lappend L "                $grp (\"del_1_${NS}_${NL}\") \{" "                    $idx1" "                    $idx2" {*}[lat::values $c2q $key $NS $NL] "                \}"
    }
    lappend L "                related_pin : \"$CLK\";" "                timing_sense : \"non_unate\";" "                timing_type : \"rising_edge\";" "            \}"
    lappend L "        \}" "    \}"
    return $L
}

# ---------------------------------------------------------------- a pulse generator
proc lat::pulse {tmpl cell cornername outdir} {
    lassign [lat::setup $tmpl $cell $cornername $outdir] ctx area SLEWS LOADS m
    # loads: 7 geometric steps up to 6 fF (about three plat_1 enables and their wire): at ff
    # with 10 fF the pulse no longer reaches full swing (max_capacitance)
    set LOADS [lmap k [lseq 7] { expr {0.0005 * pow(12, $k / 6.0)} }]
    # slews: 7 geometric steps from the kit's 0.01 ns to 0.3 ns (CLK's max_transition): with a
    # slower clock edge the nand sees CLK and its delayed inverse overlap too briefly
    set SLEWS [lmap k [lseq 7] { expr {0.01 * pow(30, $k / 6.0)} }]
    dict with ctx {}
    set vh [g [expr {$VDD / 2}]]; set lo [g [expr {0.2 * $VDD}]]; set hi [g [expr {0.8 * $VDD}]]
    set t0 [clock milliseconds]
    set runs {}
    foreach s [lseq [llength $SLEWS]] { foreach l [lseq [llength $LOADS]] {
        set rc [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]
        # CLK rises at T0, falls at T0 + W, rises again at T0 + 2 W (the arcs measured there)
        set W [expr {2 * [seq::window $ctx $rc] + 40e-9 * [lindex $LOADS $l]}]
        set T0 [expr {0.2e-9 + $rc}]; set tstop [expr {$T0 + 3 * $W}]
        set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0] [list [expr {$T0 + 2 * $W}] $rc $VDD]]
        set n p${s}_$l; set te [g [expr {$T0 + 2 * $W - $rc / 2 - 1e-12}]]
        set M [list "meas tran d_rise_$n trig v(n_[string tolower $CLK]) val=$vh rise=1 td=$te targ v(nq) val=$vh rise=1 td=$te" \
                    "meas tran d_fall_$n trig v(n_[string tolower $CLK]) val=$vh rise=1 td=$te targ v(nq) val=$vh fall=1 td=$te" \
                    "meas tran tr_rise_$n trig v(nq) val=$lo rise=1 td=$te targ v(nq) val=$hi rise=1 td=$te" \
                    "meas tran tr_fall_$n trig v(nq) val=$hi fall=1 td=$te targ v(nq) val=$lo fall=1 td=$te" \
                    "meas tran qp_$n integ i(VP) from=[g [expr {$T0 - $rc / 2 - 1e-12}]] to=[g [expr {$T0 + 2 * $W - $rc / 2 - 1e-12}]]" \
                    "meas tran qkr_$n integ i(V_$CLK) from=$te to=[g [expr {$T0 + 2.5 * $W}]]" \
                    "meas tran qkf_$n integ i(V_$CLK) from=[g [expr {$T0 + $W - $rc / 2 - 1e-12}]] to=[g [expr {$T0 + 1.5 * $W}]]" \
                    "meas tran ve_$n find v(nq) at=[g [expr {$T0 + 2.9 * $W}]]"]
        # 2 ps steps: the pulse's edges at the smallest loads take 30 ps (1 ps stopped ngspice with
        # "timestep too small" at one point)
        lappend runs [list $n [list $CLK [seq::pwl 0 $clk $tstop 4]] [lindex $LOADS $l] $tstop 2e-12 $M]
    } }
    set R [seq::session $ctx pulse $runs 4]
    # leakage: CLK held low and held high (seq::held_leakage: VPWR's and VPB's power)
    set lk {}
    foreach v {0 1} { lappend lk [dict create key c$v srcs [list $CLK [seq::pwl [expr {$v * $VDD}] {} 40e-9 2]] held [list $CLK [expr {$v * $VDD}]] count {} want 0] }
    set leak [seq::held_leakage $ctx $lk 2]
    set M {}
    foreach s [lseq [llength $SLEWS]] { foreach l [lseq [llength $LOADS]] {
        set n p${s}_$l
        if {abs([seq::need $ctx $R ve_$n]) > 0.01 * $VDD} { lc::die "$sub: the pulse has not ended at point $n" }
        foreach q {d_rise d_fall tr_rise tr_fall} { dict set M ${q}_${s}_$l [expr {[seq::need $ctx $R ${q}_$n] * 1e9}] }
        set cv2 [expr {[lindex $LOADS $l] * 1e-12 * $VDD * $VDD}]
        dict set M e_rise_${s}_$l [expr {(-$VDD * [seq::need $ctx $R qp_$n] - $cv2) * 1e12}]
        dict set M e_fall_${s}_$l 0.0
        if {$s == min(2, [llength $SLEWS] - 1) && $l == 0} {
            dict set M cap_rise [expr {abs([seq::need $ctx $R qkr_$n]) / $VDD * 1e12}]
            dict set M cap_fall [expr {abs([seq::need $ctx $R qkf_$n]) / $VDD * 1e12}]
        }
    } }
    set ms [expr {[clock milliseconds] - $t0}]
    set NS [llength $SLEWS]; set NL [llength $LOADS]
    set idx1 "index_1(\"[row $SLEWS]\");"; set idx2 "index_2(\"[row $LOADS]\");"
    set out [dict get $m pulse out]
    set L [lat::head $sub $area $leak]
    lappend L {*}[lat::pg_pins]
    lappend L "        pin (\"$CLK\") \{"
    lappend L "            capacitance : [f7 [expr {([dict get $M cap_rise] + [dict get $M cap_fall]) / 2}]];"
    lappend L "            clock : \"true\";" "            direction : \"input\";" "            fall_capacitance : [f7 [dict get $M cap_fall]];"
    lappend L "            max_transition : [f7 [lc::greatest $SLEWS]];" "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend L "            rise_capacitance : [f7 [dict get $M cap_rise]];" "        \}"
    set maxtr [lc::greatest [dict values [dict filter $M key tr_*]]]
    lappend L "        pin (\"$out\") \{" "            direction : \"output\";"
    lappend L "            internal_power () \{"
    foreach {edge grp} {fall fall_power rise rise_power} {
        lappend L "                $grp (\"power_outputs_$NS\") \{" "                    $idx1" "                    $idx2" {*}[lat::values $M e_$edge $NS $NL] "                \}"
    }
    lappend L "                related_pin : \"$CLK\";" "            \}"
    lappend L "            max_capacitance : [f7 [lc::greatest $LOADS]];" "            max_transition : [f7 $maxtr];"
    lappend L "            power_down_function : \"(!VPWR + VGND)\";" "            pulse_clock : \"rise_triggered_high_pulse\";"
    lappend L "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    foreach {sense type grps} {positive_unate combinational_rise {cell_rise d_rise rise_transition tr_rise} negative_unate combinational_fall {cell_fall d_fall fall_transition tr_fall}} {
        lappend L "            timing () \{"
        foreach {grp key} $grps {
            lappend L "                $grp (\"del_1_${NS}_${NL}\") \{" "                    $idx1" "                    $idx2" {*}[lat::values $M $key $NS $NL] "                \}"
        }
        lappend L "                related_pin : \"$CLK\";" "                timing_sense : \"$sense\";" "                timing_type : \"$type\";" "            \}"
    }
    lappend L "        \}" "    \}"
    sim::writefile [file join $outdir $cell.lib] "[join $L \n]\n"
    puts "LIB $tmpl $cell $cornername: pulse generator, ${ms} ms"
}

# ---------------------------------------------------------------- limits
# The comment that states a cell's limits (manifest limits), or nothing.
proc lat::limits_comment {cell} {
    set m [ds::cells::manifest $cell]
    if {![dict exists $m limits]} { return {} }
    set t {}
    set w [lmap c $ds::cells::limit_corners { expr {$c eq "tt" ? $c : "[dict get [sim::corner $c] section] [dict get [sim::corner $c] temp] C"} }]
    set at "[join [lrange $w 0 end-1] {, }] and [lindex $w end]"
    dict for {k v} [dict get $m limits] {
        switch -- $k {
            hold_ns      { lappend t "every dynamic node holds a clock phase of up to $v ns at ss 100 C: a 50 % duty clock of [format %.3g [expr {1e3 / (2.0 * $v)}]] MHz or faster" }
            min_pulse_ps { lappend t "the shortest clock pulse that captures is $v ps at $at" }
            pulse_ps     { lappend t "its pulse is [lindex $v 0] to [lindex $v 1] ps wide at $at" }
            pulse_margin { lappend t "that pulse is at least ${v}x the shortest pulse plat_1 captures, at $at" }
        }
    }
    list "        /* dynamic cell, within these limits only (cells/$cell/manifest.tcl, proven by make check:" \
         "           bench/sequentials.tcl): [join $t {; }]. */"
}

# ---------------------------------------------------------------- main
lassign $argv mode tmpl cell corner outdir
if {$mode ne "cell" || $outdir eq ""} { lc::die "usage: dynamic.tcl cell TEMPLATE CELL CORNER OUTDIR" }
file mkdir $outdir
switch -- [ds::cells::seq_kind $cell] {
    latch { set cmd [list lat::latch $tmpl $cell $corner $outdir] }
    pulse { set cmd [list lat::pulse $tmpl $cell $corner $outdir] }
    ff    { set cmd [list seq::characterize $tmpl $cell $corner $outdir {}] }
}
if {[catch $cmd err]} { lc::die "$cell $corner: $err" }
set c [lat::limits_comment $cell]
if {[llength $c]} {
    set f [file join $outdir $cell.lib]
    set L [split [string trimright [sim::readfile $f] \n] \n]
    sim::writefile $f "[join [linsert $L 1 {*}$c] \n]\n"
}
