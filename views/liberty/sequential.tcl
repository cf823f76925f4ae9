# sequential.tcl -- the characterizer's flip-flop views (sourced by characterize.tcl; the cell's
# manifest states its ff: clocked_on, next_state, ?clear?). Same netlists, corners, model deck
# and ngspice runner as the combinational cells (sim/sim.tcl).
#
# What is measured, every value from the extracted netlist with one instance per ngspice session:
#   - clock-to-Q (timing_type rising_edge): CLK slew x Q load on the kit's 7 x 7 grid; one
#     transient per point with four clock cycles: an edge that sets Q to 0, one
#     that captures a 1 (cell_rise, rise_transition), one a 0 (cell_fall, fall_transition) and one
#     with D = Q (the clock's own energy: CLK's rise_power and fall_power, subtracted from Q's
#     arcs); pin capacitances of CLK and D from the charge of their sources;
#   - leakage: the mean of Q = 1 and Q = 0 with CLK held low and high after a capture, each
#     the DC point of the held state at the converged gmin (seq::leakage, seq::held_leakage);
#   - setup_rising and hold_rising of D (rise and fall constraints), recovery_rising and
#     removal_rising of the clear: CLK slew x constrained-pin slew, the kit's 3 x 3 grid
#     (0.01, 0.5, 1.5 ns); the smallest data-to-clock (setup, recovery) or clock-to-data (hold,
#     removal) time at which the flop still captures the right value with a clock-to-Q delay no
#     more than 10 % above its delay with the data far from the edge (the kit's
#     violation_delay_degrade_pct); removal: the clock edge is still ignored;
#   - min_pulse_width of CLK (high and low, both data values) and of the clear (low): the
#     narrowest pulse after which Q still ends right (at most the narrowest full-swing pulse,
#     the ramp plus 10 ps, where the flop needs less than that);
#   - the clear arc (timing_type clear, RESET_B falling to Q falling), on the 7 x 7 grid.
# Each constraint is found by bisection inside one ngspice session (seq::constraints), to < 4 ps.

namespace eval seq { variable TMAXC 20e-12 }
proc seq::constraint_slews {} { return {0.01 0.5 1.5} }

proc seq::characterize {tmpl cell cornername outdir opts} {
    set C [sim::corner $cornername]
    set VDD [dict get $C vdd]; set TEMP [dict get $C temp]
    set m [ds::cells::manifest $cell]
    set ff [dict get $m ff]
    set CLK [dict get $ff clocked_on]; set D [dict get $ff next_state]
    set CLR [expr {[dict exists $ff clear] ? [string trimleft [dict get $ff clear] !] : ""}]
    set prefix [expr {[dict exists $opts subckt] ? "" : [lc::prefix $tmpl]}]
    set sub $prefix$cell
    set pex   [dict get [dict merge [list pex $lc::ROOT/build/$tmpl/ext/${sub}_pex.spice] $opts] pex]
    set lef   [dict get [dict merge [list lef $lc::ROOT/build/$tmpl/cells/$sub.lef] $opts] lef]
    set model [dict get [dict merge [list model [ds::cells::path $cell model]] $opts] model]
    set libname [dict get [dict merge [list name $sub] $opts] name]
    if {[dict exists $opts subckt]} { set sub [dict get $opts subckt] }
    foreach f [list $pex $lef] { if {![file readable $f]} { lc::die "cannot read $f" } }
    lassign [sim::verilog_ports [sim::verilog_module $model $cell]] INS OUTS
    if {[llength $OUTS] != 1} { lc::die "$cell: a flip-flop with one output is supported, got $OUTS" }
    set Q [lindex $OUTS 0]
    foreach p [concat [list $CLK $D] [expr {$CLR eq "" ? {} : [list $CLR]}]] { if {$p ni $INS} { lc::die "$cell: ff pin $p is not an input of model.v" } }
    set text [sim::spice_clean [sim::readfile $pex]]
    lassign [sim::subckt_info $text $sub] PORTS DEVS
    foreach p [concat $INS $OUTS VPWR VGND VPB VNB] { if {$p ni $PORTS} { lc::die "$sub: no port $p" } }
    set area [lc::lef_area $lef $libname]
    set work [file normalize [file join $outdir $cell]]
    file delete -force $work; file mkdir $work
    set PEXSIM [file join $work pex_sim.spice]
    sim::writefile $PEXSIM $text
    # a device outside the continuous models (the kit's special_nfet_01v8): the full model lib
    if {[catch {sim::trimmed_deck [dict get $C section] $DEVS [file join $work models_trim.spice]} modelinc]} {
        sim::spiceinit $work
        set modelinc ".lib \"[sim::kit_lib]\" [dict get $C section]"
    }
    # the kit's own 7 x 7 grid (no midpoints: a flop's clock-to-Q is far from zero, where
    # bilinear interpolation between the kit's points went wrong for the inverters)
    lassign [lc::kit_grid [dict get $m kit hd] $cornername] SLEWS LOADS
    set ctx [dict create sub $sub PORTS $PORTS CLK $CLK D $D Q $Q CLR $CLR VDD $VDD TEMP $TEMP \
        modelinc $modelinc PEXSIM $PEXSIM work $work slow [expr {[dict get $C section] eq "ss"}]]
    set t0 [clock milliseconds]
    # leak=1 (characterize.tcl's option): the leakage alone
    if {[dict exists $opts leak]} {
        sim::writefile [file join $outdir $cell.lib] "    cell (\"$libname\") \{\n        cell_leakage_power : [f7 [seq::leakage $ctx]];\n    \}\n"
        puts "LIB $tmpl $cell $cornername: leakage only, gmin [sim::leak_gmin]"
        return
    }
    set c2q [seq::clock_to_q $ctx $SLEWS $LOADS]
    dict set c2q leak [seq::leakage $ctx]
    set clr [expr {$CLR eq "" ? {} : [seq::clear_arc $ctx $SLEWS $LOADS]}]
    set con [seq::constraints $ctx [lindex $LOADS 0]]
    set ms [expr {[clock milliseconds] - $t0}]
    set L [seq::liberty $ctx $libname $area $ff $SLEWS $LOADS $c2q $clr $con]
    sim::writefile [file join $outdir $cell.lib] "[join $L \n]\n"
    puts "LIB $tmpl $cell $cornername: flip-flop, ${ms} ms"
}

# ---------------------------------------------------------------- decks
# A PWL source value list: V0 until the first transition; each transition {T50 RAMP V} is a
# ramp of RAMP centred on T50; padded to N transitions (after TEND) so that every run of a
# session alters a vector of one length.
proc seq::pwl {v0 trans tend n} {
    set pts [list 0 $v0]; set v $v0; set tl 0
    foreach tr $trans {
        lassign $tr t r nv
        lappend pts [expr {$t - $r/2.0}] $v [expr {$t + $r/2.0}] $nv
        set v $nv; set tl [expr {$t + $r/2.0}]
    }
    for {set i [llength $trans]} {$i < $n} {incr i} {
        set a [expr {max($tl, $tend) + 1e-9 * ($i + 1)}]
        lappend pts $a $v [expr {$a + 1e-10}] $v; set tl [expr {$a + 1e-10}]
    }
    lappend pts [expr {max($tl, $tend) + 1e-9 * ($n + 2)}] $v
    return [join [lmap x $pts {g $x}]]
}

# One session: DUT once, sources on every input, load on Q; RUNS is a list of
# {tag {SOURCE pwl ..} load tstop tmax {meas lines}}; returns the measured values {name value}.
proc seq::session {ctx name runs ntrans} {
    # ngspice may stop a run at its very stop time with "Timestep too small" (its last step
    # shrinks to nothing; seen once in 49 points, dfrtp_1 at ss): that run's stop time moved
    # 1 ps later and the session run again, the other runs' decks unchanged.
    for {set try 0} {1} {incr try} {
        if {![catch {seq::session_once $ctx $name $runs $ntrans} R]} { return $R }
        set tstops [lmap r $runs { g [lindex $r 3] }]
        if {$try >= 3 || ![regexp {Timestep too small; time = ([-+0-9.eE]+),} $R -> t] || [set i [lsearch -exact $tstops [g $t]]] < 0} {
            lc::die "[dict get $ctx sub]: $R"
        }
        lset runs $i 3 [expr {[lindex $runs $i 3] + 1e-12}]
    }
}
proc seq::session_once {ctx name runs ntrans} {
    dict with ctx {}
    set d [list "* sequential.tcl: $sub, VDD=$VDD T=$TEMP, $name" $modelinc ".include \"$PEXSIM\"" ".temp [g $TEMP]" ".options method=gear[expr {[info exists options] ? " $options" : ""}]"]
    lappend d "VP vp 0 DC [g $VDD]" "VB vb 0 DC [g $VDD]"
    set conn {}
    foreach p $PORTS {
        switch -- $p {
            VPWR { lappend conn vp } VPB { lappend conn vb } VGND - VNB { lappend conn 0 }
            default {
                if {$p eq $Q} { lappend conn nq } else {
                    lappend conn n_$p
                    lappend d "V_$p n_$p 0 PWL([seq::pwl 0 {} 1e-9 $ntrans])"
                }
            }
        }
    }
    lappend d "X1 [join $conn] $sub" "CL nq 0 1f"
    lappend d ".control" "set noaskquit" "option numdgt=10"
    foreach r $runs {
        if {[lindex $r 0] eq "raw"} { lappend d {*}[lindex $r 1]; continue }
        lassign $r tag srcs load tstop tmax meas
        foreach {src w} $srcs { lappend d "alter @V_$src\[pwl\] = \[ $w \]" }
        lappend d "alter CL = [g [expr {$load * 1e-12}]]" "tran 1p [g $tstop] 0 [g $tmax]"
        lappend d {*}$meas "destroy all"
    }
    lappend d "echo SEQ_DONE" "quit" ".endc" ".end"
    sim::writefile [file join $work $name.spice] "[join $d \n]\n"
    set allow {^Error: measure\s+\S+\s+(trig|targ|when|find)\S*\s*:.*$|^meas tran \S+ .* failed!$|out of interval}
    if {[catch {sim::run_ngspice $work $name.spice SEQ_DONE $allow} log]} { return -code error $log }
    file rename -force [file join $work ngspice.log] [file join $work $name.log]
    set R {}
    foreach l [split $log "\n"] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $l -> nm v]} { dict set R [string tolower $nm] $v }
    }
    return $R
}
proc seq::get {R nm} { expr {[dict exists $R $nm] ? [dict get $R $nm] : ""} }
proc seq::need {ctx R nm} {
    set v [seq::get $R $nm]
    if {$v eq ""} { lc::die "[dict get $ctx sub]: measurement $nm missing" }
    return $v
}
# Settling window of a point (s): input ramps plus the corner's base time.
proc seq::window {ctx ramp} { expr {([dict get $ctx slow] ? 3e-9 : 2e-9) + 2 * $ramp} }

# ---------------------------------------------------------------- clock to Q
proc seq::clock_to_q {ctx SLEWS LOADS} {
    dict with ctx {}
    set vh [g [expr {$VDD / 2}]]; set lo [g [expr {0.2 * $VDD}]]; set hi [g [expr {0.8 * $VDD}]]
    set P {}
    # the first window grows with the load (Q settles to 1 % of the rail in about 40 ns/pF at tt)
    foreach s [lseq [llength $SLEWS]] { foreach l [lseq [llength $LOADS]] {
        set rc [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]
        set wf [expr {1.0 + ($slow ? 60e-9 : 40e-9) * [lindex $LOADS $l] / [seq::window $ctx $rc]}]
        # the step: 1/10 of the clock ramp and 1/20 of Q's expected 20-80 % time (about
        # 50 ps + 10 ns/pF), so that few points need a second run at a finer step
        set tq [expr {50e-12 + 10e-9 * [lindex $LOADS $l]}]
        dict set P ${s}_$l [list $wf [expr {min(20e-12, max(1e-12, min($rc / 10, $tq / 20)))}]]
    } }
    set todo [dict keys $P]; set R {}
    for {set pass 0} {[llength $todo]} {incr pass} {
        if {$pass > 3} { lc::die "$sub: clock-to-Q points not settled after 3 reruns: [lrange $todo 0 4]" }
        set runs {}
        foreach k $todo {
            lassign [split $k _] s l; lassign [dict get $P $k] wf tmax
            set rc [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]; set rd 30e-12
            set W [expr {$wf * [seq::window $ctx $rc]}]
            set T0 [expr {0.2e-9 + $rc}]; set h [expr {$rc / 2 + 1e-12}]
            set clk {}
            foreach e {0 1 2 3 4 5 6 7} { lappend clk [list [expr {$T0 + $e * $W}] $rc [expr {$e % 2 ? 0 : $VDD}]] }
            set dd [list [list [expr {$T0 + 1.5 * $W}] $rd $VDD] [list [expr {$T0 + 3.5 * $W}] $rd 0]]
            set tstop [expr {$T0 + 8 * $W}]
            set srcs [list $CLK [seq::pwl 0 $clk $tstop 8] $D [seq::pwl 0 $dd $tstop 8]]
            if {$CLR ne ""} { lappend srcs $CLR [seq::pwl $VDD {} $tstop 8] }
            set n c$k
            set M {}
            foreach {edge e dir} {rise 2 rise fall 4 fall} {
                set te [g [expr {$T0 + $e * $W - $h}]]
                lappend M "meas tran d_${edge}_$n trig v(n_[string tolower $CLK]) val=$vh rise=1 td=$te targ v(nq) val=$vh $dir=1 td=$te"
                set a [expr {$dir eq "rise" ? $lo : $hi}]; set b [expr {$dir eq "rise" ? $hi : $lo}]
                lappend M "meas tran tr_${edge}_$n trig v(nq) val=$a $dir=1 td=$te targ v(nq) val=$b $dir=1 td=$te"
            }
            # settled: Q at the end of the capture windows; energy per window (edge - h, + W/2)
            lappend M "meas tran vs1_$n find v(nq) at=[g [expr {$T0 + 3 * $W - $h - 1e-12}]]"
            lappend M "meas tran vs2_$n find v(nq) at=[g [expr {$T0 + 5 * $W - $h - 1e-12}]]"
            foreach {w e} {a 2 c 4 e 6 f 7} {
                set ta [expr {$T0 + $e * $W - $h}]; set tb [expr {$ta + $W - 2e-12}]
                lappend M "meas tran qp${w}_$n integ i(VP) from=[g $ta] to=[g $tb]"
                lappend M "meas tran qk${w}_$n integ i(V_$CLK) from=[g $ta] to=[g $tb]"
            }
            foreach {w e} {r 1.5 f 3.5} {
                set ta [expr {$T0 + $e * $W - $rd / 2 - 1e-12}]
                lappend M "meas tran qd${w}_$n integ i(V_$D) from=[g $ta] to=[g [expr {$ta + $W / 2}]]"
            }
            lappend runs [list $n $srcs [lindex $LOADS $l] $tstop $tmax $M]
        }
        set R [dict merge $R [seq::session $ctx c2q$pass $runs 8]]
        set again {}
        foreach k $todo {
            set n [string tolower c$k]; lassign [dict get $P $k] wf tmax
            set ok [expr {[seq::get $R d_rise_$n] ne "" && [seq::get $R d_fall_$n] ne "" && [seq::get $R tr_rise_$n] ne "" && [seq::get $R tr_fall_$n] ne ""}]
            if {$ok} { set ok [expr {abs([seq::get $R vs1_$n] - $VDD) < 0.01 * $VDD && abs([seq::get $R vs2_$n]) < 0.01 * $VDD}] }
            if {!$ok} { dict set P $k [list [expr {2 * $wf}] $tmax]; lappend again $k; continue }
            set tr [expr {min([seq::get $R tr_rise_$n], [seq::get $R tr_fall_$n])}]
            if {$tr < 10 * $tmax && $tmax > 0.25e-12} { dict set P $k [list $wf [expr {max(0.25e-12, $tr / 20)}]]; lappend again $k }
        }
        set todo $again
    }
    # Liberty units: ns, pF, pJ, nW
    set M {}
    foreach k [dict keys $P] {
        lassign [split $k _] s l; set n c$k
        foreach q {d_rise d_fall tr_rise tr_fall} { dict set M ${q}_$k [expr {[seq::need $ctx $R ${q}_$n] * 1e9}] }
        set half [expr {0.5 * [lindex $LOADS $l] * 1e-12 * $VDD * $VDD}]
        foreach w {a c e f} { set en($w) [expr {-$VDD * [seq::need $ctx $R qp${w}_$n]}] }
        dict set M e_rise_$k [expr {($en(a) - $en(e) - $half) * 1e12}]
        dict set M e_fall_$k [expr {($en(c) - $en(e) - $half) * 1e12}]
        if {$l == 0} {
            dict set M clk_rise_$s [expr {$en(e) * 1e12}]; dict set M clk_fall_$s [expr {$en(f) * 1e12}]
            if {$s == min(2, [llength $SLEWS] - 1)} {
                dict set M cap_clk_rise [expr {abs([seq::need $ctx $R qke_$n]) / $VDD * 1e12}]
                dict set M cap_clk_fall [expr {abs([seq::need $ctx $R qkf_$n]) / $VDD * 1e12}]
                dict set M cap_d_rise [expr {abs([seq::need $ctx $R qdr_$n]) / $VDD * 1e12}]
                dict set M cap_d_fall [expr {abs([seq::need $ctx $R qdf_$n]) / $VDD * 1e12}]
            }
        }
    }
    return $M
}

# ---------------------------------------------------------------- leakage
# nW, the mean over Q = 1 and Q = 0, each with CLK held low and held high after the capture (as
# the kit's cell_leakage_power, a mean over states): a capture at 0.5 ns, the clock's fall at
# 1.5 ns where it is held low; the power from VPWR, VPB and the held inputs (seq::held_leakage).
proc seq::leakage {ctx} {
    dict with ctx {}
    set states {}
    foreach q {1 0} {
        set v [expr {$q * $VDD}]
        foreach c {0 1} {
            set clk [list [list 0.5e-9 30e-12 $VDD]]
            if {!$c} { lappend clk [list 1.5e-9 30e-12 0] }
            set srcs [list $CLK [seq::pwl 0 $clk 40e-9 2] $D [seq::pwl $v {} 40e-9 2]]
            set held [list $CLK [expr {$c * $VDD}] $D $v]
            set count [list $D]
            if {$CLR ne ""} { lappend srcs $CLR [seq::pwl $VDD {} 40e-9 2]; lappend held $CLR $VDD; lappend count $CLR }
            lappend states [dict create key q${q}c$c srcs $srcs held $held count $count want $v]
        }
    }
    return [seq::held_leakage $ctx $states 2]
}

# The leakage of held states, nW: the mean over STATES, each a dict of key (a name), srcs {pin
# pwl ..} (the 40 ns transient that sets the state up and holds it), held {pin volts ..} (every
# input's level from 1.5 ns on), count (the held inputs whose power counts besides VPWR's and
# VPB's: data and clear, not the clock: the kit's convention) and want (Q at the end, "": any).
#  1. That transient at the leakage settings (seq::leak_ctx: LEAK_GMIN, tight tolerances): the
#     power averaged 20-40 ns, and every node of the cell at 40 ns.
#  2. The DC point of every state (sim::leak_dc: the cell alone, every node seeded with .nodeset
#     where the transient left it, then released: ngspice's own use of it) at LEAK_GMIN.
# A cell whose DC points all keep their states (Q, and every node the transient left within 5 %
# of a rail stays within 10 % of VDD of it) is static: its leakage is the DC power, the state's
# steady state. A 20-40 ns average is not one: a clock edge leaves the node between two off
# transistors of a clocked stage up to 0.18 V past a rail, and it settles for microseconds
# (dfxtp_1 tt: averaged 37.8 pW, DC points 13.7 pW; the average moved 6 % from gmin 1e-18 to
# 1e-19, the DC points < 0.01 %). A cell with a state its DC point loses (a dynamic node: the
# TSPC flops) has no steady state; its leakage is the transient's average while it holds.
proc seq::held_leakage {ctx states ntrans} {
    dict with ctx {}
    set nets [sim::subckt_nets [sim::readfile $PEXSIM] $sub]
    set runs {}
    foreach st $states {
        set k [dict get $st key]
        set m [list "meas tran ${k}_q find v(nq) at=40e-9" "meas tran ${k}_ip avg i(VP) from=20e-9 to=40e-9" "meas tran ${k}_ib avg i(VB) from=20e-9 to=40e-9"]
        foreach p [dict get $st count] { lappend m "meas tran ${k}_i_[string tolower $p] avg i(V_$p) from=20e-9 to=40e-9" }
        foreach n $nets i [lseq [llength $nets]] { lappend m "meas tran ${k}_n$i find v(x1.$n) at=40e-9" }
        lappend runs [list $k [dict get $st srcs] 0.0005 40e-9 0.1e-9 $m]
    }
    set R [seq::session [seq::leak_ctx $ctx] leak $runs $ntrans]
    # 2. the DC points: the cell once, every input on a DC source, each state in a session of its
    # own (sim::leak_dc), seeded at Q and every net where the transient left it
    set d [list "* sequential.tcl: $sub, VDD=$VDD T=$TEMP, held states at DC" $modelinc ".include \"$PEXSIM\"" ".temp [g $TEMP]" "VP vp 0 DC [g $VDD]" "VB vb 0 DC [g $VDD]"]
    set conn {}; set terms [list VP vp VB vb]; set ins {}
    foreach p $PORTS {
        switch -- $p {
            VPWR { lappend conn vp } VPB { lappend conn vb } VGND - VNB { lappend conn 0 }
            default {
                if {$p eq $Q} { lappend conn nq; continue }
                lappend conn n_$p; lappend ins $p; lappend d "V_$p n_$p 0 DC 0"
                if {$p in [dict get [lindex $states 0] count]} { lappend terms V_$p n_$p }
            }
        }
    }
    lappend d "X1 [join $conn] $sub"
    set meas [list dp "-([join [lmap {src n} $terms { string cat "v($n)*i($src)" }] { + }])" dq "v(nq)"]
    foreach n $nets i [lseq [llength $nets]] { lappend meas dn$i "v(x1.$n)" }
    set dstates {}
    foreach st $states {
        set k [dict get $st key]
        set set {}
        foreach p $ins {
            if {![dict exists $st held $p]} { lc::die "$sub: no held level of $p in state $k" }
            dict set set V_$p [g [dict get $st held $p]]
        }
        set seed [list nq [g [seq::need $ctx $R ${k}_q]]]
        foreach n $nets i [lseq [llength $nets]] { lappend seed x1.$n [g [seq::need $ctx $R ${k}_n$i]] }
        lappend dstates [dict create key $k set $set seed $seed]
    }
    if {[catch {sim::leak_dc $work leak_dc $d $dstates $meas} L]} { lc::die "$sub: $L" }
    dict for {k ms} [dict get $L 1] { dict for {m v} $ms { dict set R ${k}_$m $v } }
    set tw 0; set dw 0; set lost {}
    foreach st $states {
        set k [dict get $st key]
        set want [dict get $st want]
        if {$want ne "" && abs([seq::need $ctx $R ${k}_q] - $want) > 0.01 * $VDD} { lc::die "$sub: leakage run $k ends with Q at [seq::get $R ${k}_q] V" }
        set p [expr {$VDD * ([seq::need $ctx $R ${k}_ip] + [seq::need $ctx $R ${k}_ib])}]
        foreach c [dict get $st count] { set p [expr {$p + [dict get $st held $c] * [seq::need $ctx $R ${k}_i_[string tolower $c]]}] }
        set tw [expr {$tw - $p / [llength $states] * 1e9}]
        set dw [expr {$dw + [seq::need $ctx $R ${k}_dp] / [llength $states] * 1e9}]
        set moved [expr {abs([seq::need $ctx $R ${k}_dq] - [seq::need $ctx $R ${k}_q]) > 0.1 * $VDD ? [list $Q] : {}}]
        foreach n $nets i [lseq [llength $nets]] {
            set a [seq::need $ctx $R ${k}_n$i]
            if {min(abs($a), abs($a - $VDD)) <= 0.05 * $VDD && abs([seq::need $ctx $R ${k}_dn$i] - $a) > 0.1 * $VDD} { lappend moved $n }
        }
        if {[llength $moved]} { lappend lost "$k ([join $moved {, }])" }
    }
    if {![llength $lost]} {
        puts "LEAK $sub: static, the DC points of [llength $states] held states: [format %.7f $dw] nW (20-40 ns average [format %.7f $tw] nW)"
        return $dw
    }
    puts "LEAK $sub: dynamic (the DC point loses [join $lost {; }]): the 20-40 ns average [format %.7f $tw] nW"
    return $tw
}

# The session context of leakage runs: picoamperes into nodes a clocked stage leaves floating
# are below ngspice's default reltol and abstol, and came out step-dependent (dfxtp_1, Q = 0,
# CLK low, tt: 10.0 pA with 1 ns steps, 25.7 pA with 10 ps; with these tolerances 27.8 pA from
# 1 ns to 10 ps; checks/liberty_resim.tcl found the library 33-50 % low); 0.1 ns steps: plat_1's
# current with its enable held high decays over tens of ns (0.835 nA, 0.80 with 1 ns steps);
# ngspice's gmin at the leakage setting (sim::leak_gmin, issue 26).
proc seq::leak_ctx {ctx} { dict set ctx options "reltol=1e-7 abstol=1e-16 gmin=[sim::leak_gmin]"; return $ctx }

# ---------------------------------------------------------------- the clear arc
proc seq::clear_arc {ctx SLEWS LOADS} {
    dict with ctx {}
    set vh [g [expr {$VDD / 2}]]; set lo [g [expr {0.2 * $VDD}]]; set hi [g [expr {0.8 * $VDD}]]
    set runs {}
    foreach s [lseq [llength $SLEWS]] {
        foreach l [lseq [llength $LOADS]] {
            set rr [expr {[lindex $SLEWS $s] * 1e-9 / 0.6}]; set rc 30e-12
            # the window grows with the load, as clock_to_q's: Q settles to 1 % of the rail
            # (checked below) in about 40 ns/pF at tt, 60 at ss
            set W [expr {2 * [seq::window $ctx $rr] + ($slow ? 60e-9 : 40e-9) * [lindex $LOADS $l]}]
            set T0 [expr {0.2e-9}]
            set tstop [expr {$T0 + 3 * $W}]
            set srcs [list $CLK [seq::pwl 0 [list [list $T0 $rc $VDD] [list [expr {$T0 + 0.5 * $W}] $rc 0]] $tstop 4] \
                           $D [seq::pwl $VDD {} $tstop 4] \
                           $CLR [seq::pwl $VDD [list [list [expr {$T0 + $W}] $rr 0] [list [expr {$T0 + 2 * $W}] $rr $VDD]] $tstop 4]]
            set n r${s}_$l; set te [g [expr {$T0 + $W - $rr / 2 - 1e-12}]]
            set M [list "meas tran d_fall_$n trig v(n_[string tolower $CLR]) val=$vh fall=1 td=$te targ v(nq) val=$vh fall=1 td=$te" \
                        "meas tran qcf_$n integ i(V_$CLR) from=$te to=[g [expr {$T0 + 1.5 * $W}]]" \
                        "meas tran qcr_$n integ i(V_$CLR) from=[g [expr {$T0 + 2 * $W - $rr / 2 - 1e-12}]] to=[g [expr {$T0 + 2.5 * $W}]]" \
                        "meas tran tr_fall_$n trig v(nq) val=$hi fall=1 td=$te targ v(nq) val=$lo fall=1 td=$te" \
                        "meas tran vs_$n find v(nq) at=[g [expr {$T0 + 2 * $W - $rr}]]"]
            lappend runs [list $n $srcs [lindex $LOADS $l] $tstop [expr {min(20e-12, max(1e-12, $rr / 10))}] $M]
        }
    }
    set R [seq::session $ctx clear $runs 4]
    set M {}
    foreach s [lseq [llength $SLEWS]] {
        foreach l [lseq [llength $LOADS]] {
            set n r${s}_$l
            if {abs([seq::need $ctx $R vs_$n]) > 0.01 * $VDD} { lc::die "$sub: Q not cleared at point $n" }
            dict set M d_fall_${s}_$l [expr {[seq::need $ctx $R d_fall_$n] * 1e9}]
            dict set M tr_fall_${s}_$l [expr {[seq::need $ctx $R tr_fall_$n] * 1e9}]
            if {$s == min(2, [llength $SLEWS] - 1) && $l == 0} {
                dict set M cap_fall [expr {abs([seq::need $ctx $R qcf_$n]) / $VDD * 1e12}]
                dict set M cap_rise [expr {abs([seq::need $ctx $R qcr_$n]) / $VDD * 1e12}]
            }
        }
    }
    return $M
}

# ---------------------------------------------------------------- constraints
# A search: {kind rel_slew_index pin_slew_index polarity}. Kinds and their sweep variable x (ns):
#   setup, recovery: data (clear release) x before the clock edge; hold, removal: x after it;
#   mpw_high, mpw_low: the clock pulse width; mpw_clear: the clear's low pulse width.
# pass(x) is monotonic: true for every x above the constraint.
proc seq::searches {ctx} {
    dict with ctx {}
    set S {}
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            foreach pol {rise fall} { lappend S [list setup $i $j $pol] [list hold $i $j $pol] }
            if {$CLR ne ""} { lappend S [list recovery $i $j rise] [list removal $i $j rise] }
        }
        foreach pol {rise fall} { lappend S [list mpw_high $i 0 $pol] [list mpw_low $i 0 $pol] }
        if {$CLR ne ""} { lappend S [list mpw_clear 0 $i fall] }
    }
    return $S
}

# The run of search S at x (ns): {srcs tstop tmax meas}, measuring dq_N (clock or clear to Q,
# 50 %) and qe_N (Q at the end).
proc seq::constraint_run {ctx S x n load} {
    dict with ctx {}
    lassign $S kind i j pol
    set sl [seq::constraint_slews]
    set rc [expr {[lindex $sl $i] * 1e-9 / 0.6}]; set rd [expr {[lindex $sl $j] * 1e-9 / 0.6}]
    set W [expr {[seq::window $ctx [expr {max($rc, $rd)}]] + max($rc, $rd)}]
    set xs [expr {$x * 1e-9}]
    # v1: the value captured at R1 (for hold, the late transition's direction is pol, so the
    # captured value is its opposite)
    set v1 [expr {($pol eq "rise") != ($kind eq "hold") ? $VDD : 0}]; set v0 [expr {$VDD - $v1}]
    set T0 [expr {0.2e-9 + $rc}]
    set R1 [expr {$T0 + 2 * $W}]
    set tstop [expr {$R1 + $W}]
    set clr {}; set dd {}
    set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0] [list $R1 $rc $VDD]]
    set dq "rise=1"; set want $v1; set trig v(n_[string tolower $CLK]); set tdir rise; set ttrig $R1
    switch -- $kind {
        setup {
            # Q holds v0 (captured at T0); D moves to v1 x before R1
            set d0 $v0; set dd [list [list [expr {$R1 - $xs}] $rd $v1]]
        }
        hold {
            # Q holds v0; D moves to v1 in the low phase; R1 captures v1; D moves back x after R1
            set d0 $v0; set dd [list [list [expr {$T0 + 1.25 * $W}] $rd $v1] [list [expr {$R1 + $xs}] $rd $v0]]
        }
        recovery {
            # clear held from the start; D = 1; the clear released x before R1: R1 captures 1
            set d0 $VDD; set v0 0; set want $VDD
            set clr [list 0 [list [list [expr {$R1 - $xs}] $rd $VDD]]]
        }
        removal {
            # the clear released x after R1: R1 must be ignored, Q stays 0
            set d0 $VDD; set want 0
            set clr [list 0 [list [list [expr {$R1 + $xs}] $rd $VDD]]]
        }
        mpw_high {
            # D = v1 in the low phase; CLK high for x at R1
            set d0 $v0; set dd [list [list [expr {$T0 + 1.25 * $W}] $rd $v1]]
            lappend clk [list [expr {$R1 + $xs}] $rc 0]
        }
        mpw_low {
            # Q holds v0, D moves to v1 while CLK is high; CLK low for x before R1
            set d0 $v0; set dd [list [list [expr {$T0 + 0.5 * $W}] $rd $v1]]
            set clk [list [list $T0 $rc $VDD] [list [expr {$R1 - $xs}] $rc 0] [list $R1 $rc $VDD]]
        }
        mpw_clear {
            # Q = 1 (captured at T0); the clear low for x at R1 (no clock edge then)
            set d0 $VDD; set want 0; set dq "fall=1"; set trig v(n_[string tolower $CLR]); set tdir fall
            set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0]]
            set clr [list $VDD [list [list $R1 $rd 0] [list [expr {$R1 + $xs}] $rd $VDD]]]
        }
    }
    if {$want != $v0 && $kind ne "mpw_clear"} { set dq [expr {$want > 0 ? "rise=1" : "fall=1"}] }
    set srcs [list $CLK [seq::pwl 0 $clk $tstop 4] $D [seq::pwl $d0 $dd $tstop 4]]
    if {$CLR ne ""} {
        if {![llength $clr]} { set clr [list $VDD {}] }
        lappend srcs $CLR [seq::pwl [lindex $clr 0] [lindex $clr 1] $tstop 4]
    }
    set vh [g [expr {$VDD / 2}]]
    set te [g [expr {$ttrig - ($kind eq "mpw_low" ? $rc : max($rc, $rd)) - 0.2e-9}]]
    if {$kind eq "mpw_clear"} { set te [g [expr {$R1 - $rd}]] }
    set M [list "meas tran dq_$n trig $trig val=$vh $tdir=[expr {$kind eq "mpw_low" ? 2 : 1}] td=$te targ v(nq) val=$vh $dq td=$te" \
                "meas tran qe_$n find v(nq) at=[g [expr {$tstop - 1e-12}]]"]
    if {$kind eq "mpw_low"} {
        # the trigger is CLK's second rise after te (te lies before its fall)
        set M [list "meas tran dq_$n trig $trig val=$vh rise=1 td=[g [expr {$R1 - $rc}]] targ v(nq) val=$vh $dq td=[g [expr {$R1 - $rc}]]" [lindex $M 1]]
    }
    # a pass or fail and a delay within 10 %: ngspice breaks at every PWL corner and bounds its
    # local error itself; a 1 ps step cap (as the delay tables have) made a run 30x slower
    list $srcs $tstop $seq::TMAXC $M $want
}

# The sweep range of a kind (ns) at slews rc, rd (ns).
proc seq::range {kind rc rd} {
    switch -- $kind {
        setup - recovery { list [expr {-0.8 - $rc}] [expr {1.2 + $rd + $rc}] }
        hold - removal   { list [expr {-0.8 - $rd}] [expr {1.2 + $rc + $rd}] }
        default          { list [expr {max($rc, $rd) + 0.01}] [expr {1.5 + $rc + $rd}] }
    }
}

# Each search a bisection inside one ngspice session (a .control loop per search): the run at
# the far end of its range (seq::range) must pass and gives the reference delay, the run at the
# near end must fail (a pulse width may pass there: the narrowest full-swing pulse is then its
# value), then halvings down to < 4 ps; the value is the last x that passed. Steps of at most
# seq::TMAXC (20 ps): with 50 ps (three sweeps of 8, 6 and 6 points before) the capture
# boundary came out up to 15 ps early near metastability (dfxtp_1, hold with D falling, tt:
# -0.153 ns; -0.138 ns with 10 ps, 4 ps and 0.5 ps alike; checks/liberty_resim.tcl found it);
# with 20 ps every dfxtp_1 value at tt is within 7 ps of 10 ps (most within 4), and the
# bisection costs what the sweeps did (96 s against 213 s with 10 ps).
proc seq::constraints {ctx load} {
    dict with ctx {}
    set sl [seq::constraint_slews]
    set S [seq::searches $ctx]
    set ctl {}; set RG {}
    foreach s $S k [lseq [llength $S]] {
        lassign $s kind i j
        set rg [seq::range $kind [expr {[lindex $sl $i] / 0.6}] [expr {[lindex $sl $j] / 0.6}]]
        lappend RG $rg
        lappend ctl {*}[seq::bisection $ctx $s k$k {*}$rg $load]
    }
    set R [seq::session_ctl $ctx con $ctl]
    # the constraint: the last x that passed, the worse polarity for the pulse widths
    set M {}
    foreach s $S k [lseq [llength $S]] rg $RG {
        lassign $s kind i j pol
        lassign $rg lo hi
        if {[seq::get $R k${k}_phi] != 1} { lc::die "$sub: $s does not pass even at $hi ns" }
        if {[seq::get $R k${k}_plo] == 1} {
            # a pulse passes from the narrowest full-swing pulse on (its width just above the
            # clock's ramp): that is the value; anything else must fail somewhere
            if {![string match mpw* $kind]} { lc::die "$sub: $s passes over the whole range from $lo ns" }
            set v $lo
        } else { set v [seq::need $ctx $R k${k}_val] }
        if {[string match mpw* $kind]} {
            set key ${kind}_[expr {$kind eq "mpw_clear" ? $j : $i}]
            if {![dict exists $M $key] || $v > [dict get $M $key]} { dict set M $key $v }
        } else { dict set M ${kind}_${pol}_${i}_$j $v }
    }
    return $M
}
# The .control lines of search S (prefix P) over [LO, HI] ns. seq::constraint_run builds the
# run at one x; its time points move linearly with x, so the run at LO and at HI give each
# point as A + B x (let lines before each run).
proc seq::bisection {ctx s P lo hi load} {
    dict with ctx {}
    lassign $s kind
    lassign [seq::constraint_run $ctx $s $lo $P $load] srcs0 tstop tmax M want
    lassign [seq::constraint_run $ctx $s $hi $P $load] srcs1 tstop1 - M1
    if {$M1 ne $M || $tstop1 != $tstop} { lc::die "$sub: internal: the measurement of $s moves with x" }
    set lets {}; set alters {}; set n 0
    foreach {src w0} $srcs0 {- w1} $srcs1 {
        set out {}
        foreach a [regexp -all -inline {\S+} $w0] b [regexp -all -inline {\S+} $w1] {
            if {$a == $b} { lappend out $a; continue }
            lappend lets "let ${P}_t$n = [g $a] + [g [expr {($b - $a) / ($hi - $lo)}]] * (${P}_x - [g $lo])"
            lappend out "\$&${P}_t$n"; incr n
        }
        lappend alters "alter @V_$src\[pwl\] = \[ [join $out] \]"
    }
    # dq_P set to -1 before each run: a measurement that fails leaves it so (one that succeeds
    # sets it, even the const plot's, so it is set again each time)
    set run [concat [list "let dq_$P = -1"] $lets $alters [list "alter CL = [g [expr {$load * 1e-12}]]" "tran 1p [g $tstop] 0 [g $tmax]"] $M]
    # pass: Q right at the end, and (removal) never moved / (setup, hold, recovery) moved no
    # more than 10 % of the reference's size later than at the far end / (the rest) moved
    set qok "abs(qe_$P - [g $want]) lt [g [expr {0.1 * $VDD}]]"
    switch -- $kind {
        removal { set cond "($qok) and (dq_$P lt -0.5)"; set far $cond }
        setup - hold - recovery { set cond "($qok) and (dq_$P gt -0.5) and (dq_$P le ${P}_lim)"; set far "($qok) and (dq_$P gt -0.5)" }
        default { set cond "($qok) and (dq_$P gt -0.5)"; set far $cond }
    }
    set nmax [expr {max(1, int(ceil(log(($hi - $lo) / 0.004) / log(2))))}]
    # every vector exists before the first run (the const plot): it outlives `destroy all`
    set L [list "* search $P: $s over \[$lo, $hi\] ns"]
    foreach v {x lo hi n lim phi plo} { lappend L "let ${P}_$v = 0" }
    foreach l $lets { lappend L "let [lindex $l 1] = 0" }
    lappend L "let ${P}_x = [g $hi]" {*}$run \
        "let ${P}_lim = dq_$P + 0.1 * abs(dq_$P)" "if $far" "let ${P}_phi = 1" "end" "destroy all" \
        "let ${P}_x = [g $lo]" {*}$run "if $cond" "let ${P}_plo = 1" "end" "destroy all" \
        "let ${P}_lo = [g $lo]" "let ${P}_hi = [g $hi]" \
        "if (${P}_phi eq 0) or (${P}_plo eq 1)" "let ${P}_n = $nmax" "end" \
        "while ${P}_n lt $nmax" "let ${P}_x = (${P}_lo + ${P}_hi) / 2" {*}$run \
        "if $cond" "let ${P}_hi = ${P}_x" "else" "let ${P}_lo = ${P}_x" "end" "destroy all" "let ${P}_n = ${P}_n + 1" "end" \
        "echo ${P}_phi = \$&${P}_phi" "echo ${P}_plo = \$&${P}_plo" "echo ${P}_val = \$&${P}_hi"
    return $L
}
# A session of raw .control lines (seq::bisection's); a "Timestep too small" stop: again with
# every step cap times 0.9, at most twice.
proc seq::session_ctl {ctx name ctl} {
    set runs [list [list raw $ctl]]
    foreach f {1.0 0.9 0.81} {
        set c [lmap l $ctl { if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $l -> a b m]} { format "tran %s %s 0 %s" $a $b [g [expr {$m * $f}]] } else { set l } }]
        if {![catch {seq::session_once $ctx $name [list [list raw $c]] 4} R]} { return $R }
        if {![string match -nocase "*timestep too small*" $R]} break
    }
    lc::die "[dict get $ctx sub]: $R"
}

# ---------------------------------------------------------------- Liberty text
proc seq::liberty {ctx libname area ff SLEWS LOADS c2q clr con} {
    dict with ctx {}
    set NS [llength $SLEWS]; set NL [llength $LOADS]; set sl [seq::constraint_slews]
    set idx1 "index_1(\"[row $SLEWS]\");"; set idx2 "index_2(\"[row $LOADS]\");"
    set L {}
    lappend L "    cell (\"$libname\") \{"
    lappend L "        area : [f7 $area];"
    lappend L "        cell_leakage_power : [f7 [dict get $c2q leak]];"
    set ffl [list "            clocked_on : \"$CLK\";" "            next_state : \"$D\";"]
    if {$CLR ne ""} { lappend ffl "            clear : \"!$CLR\";" }
    lappend L "        ff (\"IQ\",\"IQ_N\") \{" {*}$ffl "        \}"
    foreach {p t} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend L "        pg_pin (\"$p\") \{" "            pg_type : \"$t\";"
        switch $p { VPB - VNB { lappend L "            physical_connection : \"device_layer\";" } VPWR { lappend L "            related_bias_pin : \"VPB\";" } VGND { lappend L "            related_bias_pin : \"VNB\";" } }
        lappend L "            voltage_name : \"$p\";" "        \}"
    }
    set vio "index_1(\"[row $sl]\");"; set vio2 "index_2(\"[row $sl]\");"
    set mat {{key} {
        upvar M M sl sl
        set out {}
        foreach i {0 1 2} {
            set r [join [lmap j {0 1 2} { f7 [dict get $M ${key}_${i}_$j] }] ", "]
            lappend out [expr {$i == 0 ? "                    values(\"$r\"" : "                        \"$r\""}]
            if {$i < 2} { lset out end "[lindex $out end], \\" } else { lset out end "[lindex $out end]);" }
        }
        return $out
    }}
    set M $con
    # CLK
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
    lappend L "            timing () \{"
    foreach {c kind} {fall_constraint mpw_low rise_constraint mpw_high} {
        lappend L "                $c (\"mpw_3\") \{" "                    $vio"
        lappend L "                    values(\"[row [lmap i {0 1 2} { dict get $M ${kind}_$i }]]\");" "                \}"
    }
    lappend L "                related_pin : \"$CLK\";" "                timing_type : \"min_pulse_width\";" "            \}"
    lappend L "        \}"
    # D (and the clear)
    set pins [list $D {setup setup_rising hold hold_rising}]
    if {$CLR ne ""} { lappend pins $CLR {recovery recovery_rising removal removal_rising} }
    foreach {p kinds} $pins {
        if {$p eq $D} { set cr [dict get $c2q cap_d_rise]; set cf [dict get $c2q cap_d_fall] } \
        else { set cr [dict get $clr cap_rise]; set cf [dict get $clr cap_fall] }
        lappend L "        pin (\"$p\") \{"
        lappend L "            capacitance : [f7 [expr {($cr + $cf) / 2}]];"
        lappend L "            clock : \"false\";" "            direction : \"input\";"
        lappend L "            fall_capacitance : [f7 $cf];"
        lappend L "            max_transition : [f7 [lc::greatest $SLEWS]];" "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        lappend L "            rise_capacitance : [f7 $cr];"
        foreach {kind tt} $kinds {
            lappend L "            timing () \{"
            foreach pol [expr {$p eq $D ? {fall rise} : {rise}}] {
                lappend L "                ${pol}_constraint (\"vio_3_3\") \{" "                    $vio" "                    $vio2"
                lappend L {*}[apply $mat ${kind}_$pol] "                \}"
            }
            lappend L "                related_pin : \"$CLK\";" "                timing_type : \"$tt\";" "            \}"
        }
        if {$p eq $CLR} {
            lappend L "            timing () \{" "                fall_constraint (\"mpw_3\") \{" "                    $vio"
            lappend L "                    values(\"[row [lmap i {0 1 2} { dict get $M mpw_clear_$i }]]\");" "                \}"
            lappend L "                related_pin : \"$CLR\";" "                timing_type : \"min_pulse_width\";" "            \}"
        }
        lappend L "        \}"
    }
    # Q
    # Q's greatest transition: of the clock arc's tables and the clear arc's
    set maxtr [lc::greatest [concat [dict values [dict filter $c2q key tr_*]] [dict values [dict filter $clr key tr_*]]]]
    set vl {{M key} {
        upvar NS NS NL NL
        set out {}
        for {set s 0} {$s < $NS} {incr s} {
            set r [row [lmap l [lseq $NL] { dict get $M ${key}_${s}_$l }]]
            lappend out [expr {$s == 0 ? "                    values(\"$r\"" : "                        \"$r\""}]
            if {$s < $NS - 1} { lset out end "[lindex $out end], \\" } else { lset out end "[lindex $out end]);" }
        }
        return $out
    }}
    lappend L "        pin (\"$Q\") \{" "            direction : \"output\";" "            function : \"IQ\";"
    lappend L "            internal_power () \{"
    foreach {edge grp} {fall fall_power rise rise_power} {
        lappend L "                $grp (\"power_outputs_$NS\") \{" "                    $idx1" "                    $idx2" {*}[apply $vl $c2q e_$edge] "                \}"
    }
    lappend L "                related_pin : \"$CLK\";" "            \}"
    lappend L "            max_capacitance : [f7 [lc::greatest $LOADS]];" "            max_transition : [f7 $maxtr];"
    lappend L "            power_down_function : \"(!VPWR + VGND)\";" "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend L "            timing () \{"
    foreach {grp key} {cell_fall d_fall cell_rise d_rise fall_transition tr_fall rise_transition tr_rise} {
        lappend L "                $grp (\"del_1_${NS}_${NL}\") \{" "                    $idx1" "                    $idx2" {*}[apply $vl $c2q $key] "                \}"
    }
    lappend L "                related_pin : \"$CLK\";" "                timing_sense : \"non_unate\";" "                timing_type : \"rising_edge\";" "            \}"
    if {$CLR ne ""} {
        lappend L "            timing () \{"
        foreach {grp key} {cell_fall d_fall fall_transition tr_fall} {
            lappend L "                $grp (\"del_1_${NS}_${NL}\") \{" "                    $idx1" "                    $idx2" {*}[apply $vl $clr $key] "                \}"
        }
        lappend L "                related_pin : \"$CLR\";" "                timing_sense : \"positive_unate\";" "                timing_type : \"clear\";" "            \}"
    }
    lappend L "        \}" "    \}"
    return $L
}
