#!/usr/bin/env tclsh
# sequentials.tcl -- margin benches of the dynamic sequentials (issue 14 item 3), after
# extraction, on the one simulation layer (sim/sim.tcl): one ngspice session per cell, corner
# and measurement, each sweep a series of runs with `alter`.
#
# usage: tclsh bench/sequentials.tcl ?-src ds272|ds333? ?-corners "tt ss ss_cold"?
#            ?-what "pulse hold keeper"? ?-check 0|1? ?-out DIR? ?-pex CELL=FILE ..?
#            ?-fault no_keeper? CELL...
#   -src   the template whose C-extracted netlists build/<T>/ext/<T>__<cell>_pex.spice are used
#   -pex   another netlist for a cell (a damaged copy in a fault job)
#   -fault no_keeper: a latch without its keeper (the cross-coupled inverters: the devices gated
#          by one storage node between the other and a rail, dropped from the netlist copy): the
#          damaged copy a make check fault job must see caught by the hold bench. (Without only
#          their pull-downs plat_1 still holds 1 ms at ss 100 C: the off NMOS stacks out-leak the
#          off hvt PMOS, so a low node stays low.)
#   -check 1: compare with the limits the cell's manifest states (below); prints one line
#          "LIMITS <T> <cell>: PASS|FAIL ..." per cell and exits 1 if any fails.
# Prints Markdown tables on stdout; "sequentials: ERROR: .." and exit 2 on an ngspice error.
#
# Every bench drives the cell's inputs from ideal sources with 60 ps ramps (0-100 %), loads its
# output with 9 fF, and judges an output at >= 90 % / <= 10 % of VPWR.
# pulse: the shortest clock pulse that still captures (flip-flops: CLK high; latches: the
#   enable high): D set 2 ns before, a pulse of width w (at 50 %), Q read 3 ns after its end;
#   both values (0 -> 1 and 1 -> 0) must be captured. w swept in 5 ps steps from 20 ps.
#   A pulse generator: its own pulse width (50 % to 50 %) at its output driving one plat_1 (the
#   pulsed latch it is made for), CLK with 100 ps ramps; beside it, that latch capturing both
#   values from this pulse, and the margin: pulse width / the latch's shortest capturing pulse.
# hold (ss 100 C only, worst leakage): the longest clock phase T after which every dynamic node
#   still holds: a flip-flop captures v, CLK stays high T (D flips to !v halfway), then low T
#   (D stays !v), then rises again: Q must read v at the end of both phases and !v after the
#   next edge. A latch: a 1 ns enable pulse captures v, D flips to !v, the enable stays low T:
#   Q must still read v. T swept over 10 ns .. 1 ms (1, 3, 10 steps per decade); the lowest
#   clock frequency (50 % duty) is 1 / (2 T).
# keeper (latches): a current source on the storage node (the gate of Q's driver) while the
#   enable is low. Weakest writer that still flips the keeper: the smallest DC current that
#   flips the stored value (each value, after 5 ns). Strongest disturbance it still holds: the
#   largest charge in a 100 ps triangular current pulse after which Q returns to its value.
#
# Limits (manifest `limits`, checked with -check 1):
#   hold_ns       hold passes at T = hold_ns, ss 100 C
#   min_pulse_ps  a pulse of that width captures at every corner of -corners
#   pulse_ps      {MIN MAX}: the pulse generator's width lies within them at every corner, and
#                 its pulse captures in plat_1 at every corner
#   pulse_margin  its width over plat_1's shortest capturing pulse, at every corner
# The corners default to ds::cells::limit_corners (tt, ss 100 C, ss -40 C, ff -40 C), the ones a
# dynamic cell's Liberty states its limits for.
source [file join [file dirname [file normalize [info script]]] .. sim sim.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]

proc err {msg} { puts stderr "sequentials: ERROR: $msg"; exit 2 }
proc g {x} { format %.6g $x }
proc f1 {x} { format %.1f $x }

set ROOT [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
array set OPT [list -src ds272 -corners $ds::cells::limit_corners -what {pulse hold keeper} -check 0 -out build/sequentials -pex {} -fault {}]
set CELLS {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string index $a 0] eq "-"} {
        if {![info exists OPT($a)] || $i + 1 >= [llength $argv]} { err "bad option $a" }
        if {$a eq "-pex"} { lappend OPT(-pex) {*}[split [lindex $argv [incr i]] =] } else { set OPT($a) [lindex $argv [incr i]] }
    } else { lappend CELLS $a }
}
if {![llength $CELLS]} { err "no cell given" }
if {$OPT(-fault) ni {{} no_keeper}} { err "unknown fault '$OPT(-fault)'" }
set T $OPT(-src)
set PREFIX [exec tclsh [file join $ROOT tcl query.tcl] [file join $ROOT templates $T.tcl] prefix]
set OUT [file normalize [file join $OPT(-out) $T]]
file mkdir $OUT
set RAMP 60e-12
set LOAD [expr {[info exists ::env(SEQ_LOAD)] ? $::env(SEQ_LOAD) : 9e-15}]
set LATCH_FOR_PULSE plat_1

# ---------------------------------------------------------------- netlists
# The cell's netlist, cleaned, with its storage node (the gate of the devices whose drain or
# source is Q) added as a last port SN: {file subckt ports devices sn}.
proc netlist {cell} {
    global ROOT T PREFIX OPT OUT
    set sub $PREFIX$cell
    set pex [expr {[dict exists $OPT(-pex) $cell] ? [dict get $OPT(-pex) $cell] : [file join $ROOT build $T ext ${sub}_pex.spice]}]
    if {![file readable $pex]} { err "cannot read $pex (run make first)" }
    set text [sim::spice_clean [sim::readfile $pex]]
    lassign [sim::subckt_info $text $sub] ports devs
    set out [lindex [cell_pins $cell] 1]
    set sn {}
    foreach l [sim::spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] > 5 && $out in [list [lindex $w 1] [lindex $w 3]]} { lappend sn [lindex $w 2] }
    }
    set sn [lsort -unique $sn]
    if {$OPT(-fault) eq "no_keeper"} {
        if {[llength $sn] != 1} { err "$cell: no storage node to damage" }
        set text [no_keeper $text [lindex $sn 0] $out]
        lassign [sim::subckt_info $text $sub] ports devs
    }
    if {[llength $sn] != 1} { set sn {} } else {
        set sn [lindex $sn 0]
        regsub -line "^(\\.subckt $sub .*)\$" $text "\\1 $sn" text
        lappend ports $sn
    }
    set f [file join $OUT $cell.spice]
    sim::writefile $f $text
    list $f $sub $ports $devs $sn
}
# The netlist TEXT without the keeper: SB is the other storage node (the drain of SN's devices
# that is not the output OUT); the devices gated by one of SN, SB that join the other to a rail
# are dropped (four, or it stops).
proc no_keeper {text sn out} {
    set L [sim::spice_lines $text]
    set dev {}
    foreach l $L {
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] > 5} { lappend dev [lrange $w 1 3] }
    }
    set sb {}
    foreach d $dev {
        lassign $d a g b
        if {$g eq $sn} { foreach x [list $a $b] { if {$x ni [list $out VPWR VGND]} { lappend sb $x } } }
    }
    set sb [lsort -unique $sb]
    if {[llength $sb] != 1} { err "no_keeper: other storage node not found ($sb)" }
    set keep {}; set cut 0
    foreach l [split $text "\n"] {
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] > 5} {
            lassign [lrange $w 1 3] a g b
            set other [expr {$g eq $sn ? $sb : ($g eq $sb ? $sn : "")}]
            if {$other ne "" && ([lsort [list $a $b]] eq [lsort [list $other VGND]] || [lsort [list $a $b]] eq [lsort [list $other VPWR]])} { incr cut; continue }
        }
        lappend keep $l
    }
    if {$cut != 4} { err "no_keeper: $cut keeper devices found, not 4" }
    join $keep "\n"
}

# The cell's clock, data and output pins: {clock out data}.
proc cell_pins {cell} {
    set kind [ds::cells::seq_kind $cell]; set m [ds::cells::manifest $cell]
    set clk [ds::cells::clock $cell]
    lassign [sim::verilog_ports [sim::verilog_module [ds::cells::path $cell model] $cell]] ins outs
    set d [switch $kind { ff { dict get $m ff next_state } latch { dict get $m latch data_in } default { expr {""} } }]
    list $clk [lindex $outs 0] $d
}

# A PWL value list over TRANS {{t50 v} ..} with RAMP, padded to N transitions (so that every run
# of a session alters a vector of one length).
proc pwl {v0 trans n tend} {
    global RAMP
    set pts [list 0 $v0]; set v $v0; set tl 0
    foreach tr $trans {
        lassign $tr t nv
        lappend pts [g [expr {$t - $RAMP/2}]] $v [g [expr {$t + $RAMP/2}]] $nv
        set v $nv; set tl [expr {$t + $RAMP/2}]
    }
    for {set i [llength $trans]} {$i < $n} {incr i} {
        set a [expr {max($tl, $tend) + 1e-12 * ($i + 1)}]
        lappend pts [g $a] $v [g [expr {$a + 0.5e-12}]] $v; set tl [expr {$a + 0.5e-12}]
    }
    join $pts
}

# One session: instances {name cell conn} with a list of sources on nets; RUNS {tag {src pwl ..}
# tstop meas}; returns {name value} of every measure.
proc session {corner tag insts srcs runs {extra {}}} {
    global OUT
    set C [sim::corner $corner]
    set VDD [dict get $C vdd]
    set work [file join $OUT $corner]; file mkdir $work
    set devs {}; set inc {}
    foreach i $insts { lassign $i - nl; lappend devs {*}[lindex $nl 3]; lappend inc ".include \"[lindex $nl 0]\"" }
    set model [sim::trimmed_deck [dict get $C section] [lsort -unique $devs] [file join $work models_trim.spice]]
    set d [list "* sequentials.tcl $tag, corner $corner" $model {*}[lsort -unique $inc] ".temp [dict get $C temp]" ".options method=gear"]
    # a floating node (a cut wire in a fault's copy) solves to a level instead of stopping
    # ngspice: 1e15 ohm, a thousandth of the model check's shunt (1.6 fA: far below the leakage
    # the hold bench measures)
    lappend d ".options rshunt=1e15"
    lappend d "VP vp 0 DC $VDD"
    foreach i $insts {
        lassign $i name nl conn
        lappend d "X$name [lmap p [lindex $nl 2] { expr {[dict exists $conn $p] ? [dict get $conn $p] : [string map {VPWR vp VPB vp VGND 0 VNB 0} $p]} }] [lindex $nl 1]"
    }
    foreach {net n} $srcs { lappend d "V_$net $net 0 PWL([pwl 0 {} $n 1e-9])" }
    lappend d {*}$extra
    lappend d ".control" "set noaskquit" "option numdgt=8"
    foreach r $runs {
        lassign $r rt alts tstop meas tmax
        if {$tmax eq ""} { set tmax 20e-12 }
        # past the last measure point (a find exactly at the end is out of interval)
        set tstop [expr {$tstop * 1.001 + 0.1e-9}]
        # an input source V_<net>, or a current source named I_..
        foreach {net w} $alts { lappend d "alter @[expr {[string match I_* $net] ? $net : "V_$net"}]\[pwl\] = \[ $w \]" }
        lappend d "tran 1p [g $tstop] 0 [g $tmax]" {*}$meas "destroy all"
    }
    lappend d "echo SEQ_BENCH_DONE" "quit" ".endc" ".end"
    sim::writefile [file join $work $tag.spice] "[join $d \n]\n"
    set allow {^Error: measure\s+\S+\s+(trig|targ|when|find)\S*\s*:.*$|^meas tran \S+ .* failed!$|out of interval}
    if {[catch {sim::run_ngspice $work $tag.spice SEQ_BENCH_DONE $allow} log]} { err "$tag $corner: $log" }
    file rename -force [file join $work ngspice.log] [file join $work $tag.log]
    set R {}
    foreach l [split $log "\n"] { if {[regexp {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $l -> nm v]} { dict set R [string tolower $nm] $v } }
    return $R
}
proc logic {v vdd} { expr {$v >= 0.9 * $vdd ? 1 : ($v <= 0.1 * $vdd ? 0 : "X")} }

# ---------------------------------------------------------------- pulse: shortest capturing pulse
# Widths in ps from LO in steps of 5 to HI; returns the smallest width from which every wider
# one captures both values ("" if none does).
proc min_pulse {cell corner {lo 20} {hi 600}} {
    set nl [netlist $cell]; lassign [cell_pins $cell] clk q d
    set VDD [dict get [sim::corner $corner] vdd]
    set ws {}; for {set w $lo} {$w <= $hi} {incr w 5} { lappend ws $w }
    set runs {}
    foreach w $ws {
        foreach v {1 0} {
            # Q starts at !v (a long pulse at 0.5 ns), D moves to v at 1.5 ns, the pulse of width
            # w at 3.5 ns, Q read 3 ns after it
            set t0 0.5e-9; set tp 3.5e-9; set we [expr {$w * 1e-12}]
            set ck [pwl 0 [list [list $t0 $VDD] [list [expr {$t0 + 1e-9}] 0] [list $tp $VDD] [list [expr {$tp + $we}] 0]] 4 0]
            set dd [pwl [expr {(1 - $v) * $VDD}] [list [list 1.5e-9 [expr {$v * $VDD}]]] 4 0]
            set tq [expr {$tp + $we + 3e-9}]
            lappend runs [list w${w}_$v [list n_$clk $ck n_$d $dd] $tq [list "meas tran q_${w}_$v find v(n_[string tolower $q]) at=[g $tq]" "meas tran s_${w}_$v find v(n_[string tolower $q]) at=[g [expr {$tp - 0.1e-9}]]"]]
        }
    }
    set R [session $corner ${cell}_minpulse [list [list 1 $nl [list $clk n_$clk $d n_$d $q n_q]]] [list n_$clk 4 n_$d 4] $runs [list "CQ n_q 0 [g $::LOAD]"]]
    set best ""
    foreach w [lreverse $ws] {
        set ok 1
        foreach v {1 0} {
            if {[logic [dict get $R q_${w}_$v] $VDD] ne $v || [logic [dict get $R s_${w}_$v] $VDD] ne [expr {1 - $v}]} { set ok 0 }
        }
        if {!$ok} break
        set best $w
    }
    return $best
}

# A pulse generator driving plat_1: its pulse width at the latch's enable (ps) and whether the
# latch captured both values from it: {width captured}.
proc own_pulse {pg corner} {
    global LATCH_FOR_PULSE
    set VDD [dict get [sim::corner $corner] vdd]
    set npg [netlist $pg]; lassign [cell_pins $pg] clk p
    set nla [netlist $LATCH_FOR_PULSE]; lassign [cell_pins $LATCH_FOR_PULSE] en q d
    set runs {}
    set vh [g [expr {$VDD / 2}]]
    foreach v {1 0} {
        # CLK rises at 0.5 ns (a first pulse: Q = !v), D = v from 2 ns, CLK falls at 2.5 ns and
        # rises at 4 ns (the pulse measured), Q read at 7 ns
        set ck [pwl 0 [list {0.5e-9 V} {2.5e-9 0} {4e-9 V} {6e-9 0}] 4 0]
        set ck [string map [list V $VDD] $ck]
        set dd [pwl [expr {(1 - $v) * $VDD}] [list [list 2e-9 [expr {$v * $VDD}]]] 4 0]
        lappend runs [list p$v [list n_clk $ck n_d $dd] 7e-9 [list \
            "meas tran pw_$v trig v(n_p) val=$vh rise=2 targ v(n_p) val=$vh fall=2" \
            "meas tran q_$v find v(n_q) at=7e-9" "meas tran s_$v find v(n_q) at=3.9e-9"]]
    }
    set R [session $corner ${pg}_own [list [list 1 $npg [list $clk n_clk $p n_p]] [list 2 $nla [list $en n_p $d n_d $q n_q]]] {n_clk 4 n_d 4} $runs [list "CQ n_q 0 [g $::LOAD]"]]
    set ok 1; set pw {}
    foreach v {1 0} {
        if {![dict exists $R pw_$v]} { return [list "" 0] }
        lappend pw [dict get $R pw_$v]
        if {[logic [dict get $R q_$v] $VDD] ne $v || [logic [dict get $R s_$v] $VDD] ne [expr {1 - $v}]} { set ok 0 }
    }
    list [expr {[tcl::mathfunc::min {*}$pw] * 1e12}] $ok
}

# ---------------------------------------------------------------- hold: the longest phase
set HOLD_T {10e-9 30e-9 100e-9 300e-9 1e-6 3e-6 10e-6 30e-6 100e-6 300e-6 1e-3}
# Whether every dynamic node holds for phases of each of TS (s), at CORNER: {T pass ..}.
proc hold_sweep {cell corner TS} {
    set nl [netlist $cell]; lassign [cell_pins $cell] clk q d
    set VDD [dict get [sim::corner $corner] vdd]
    set kind [ds::cells::seq_kind $cell]
    set runs {}
    foreach Th $TS {
        foreach v {1 0} {
            set k [string map {. p - m + {}} [format %g $Th]]_$v
            set nv [expr {(1 - $v) * $VDD}]; set vv [expr {$v * $VDD}]
            if {$kind eq "ff"} {
                # CLK rises at 1 ns (captures v), high for Th (D to !v halfway), low for Th, rises
                set t1 1e-9; set t2 [expr {$t1 + $Th}]; set t3 [expr {$t2 + $Th}]
                set ck [pwl 0 [list [list $t1 $VDD] [list $t2 0] [list $t3 $VDD]] 4 0]
                set dd [pwl $vv [list [list [expr {$t1 + $Th / 2}] $nv]] 4 0]
                set tend [expr {$t3 + 2e-9}]
                set M [list "meas tran a_$k find v(n_q) at=[g [expr {$t2 - 0.1e-9}]]" "meas tran b_$k find v(n_q) at=[g [expr {$t3 - 0.1e-9}]]" "meas tran c_$k find v(n_q) at=[g $tend]"]
            } else {
                # a 1 ns enable pulse at 1 ns captures v; D flips to !v at 2.5 ns; the enable stays low Th
                set ck [pwl 0 [list {1e-9 V} {2e-9 0}] 4 0]; set ck [string map [list V $VDD] $ck]
                set dd [pwl $vv [list [list 2.5e-9 $nv]] 4 0]
                set tend [expr {2e-9 + $Th}]
                set M [list "meas tran a_$k find v(n_q) at=[g [expr {2e-9 + $Th / 2}]]" "meas tran b_$k find v(n_q) at=[g $tend]"]
            }
            # long phases: the step follows the phase (the edges are PWL breakpoints)
            lappend runs [list h$k [list n_$clk $ck n_$d $dd] $tend $M [expr {max(20e-12, $Th / 200)}]]
        }
    }
    set R [session $corner ${cell}_hold [list [list 1 $nl [list $clk n_$clk $d n_$d $q n_q]]] [list n_$clk 4 n_$d 4] $runs [list "CQ n_q 0 [g $::LOAD]"]]
    set out {}
    foreach Th $TS {
        set ok 1
        foreach v {1 0} {
            set k [string map {. p - m + {}} [format %g $Th]]_$v
            foreach {m want} [list a $v b $v c [expr {1 - $v}]] {
                if {$kind ne "ff" && $m eq "c"} continue
                if {![dict exists $R ${m}_$k] || [logic [dict get $R ${m}_$k] $VDD] ne $want} { set ok 0 }
            }
        }
        lappend out $Th $ok
    }
    return $out
}
# The longest T of the sweep from which every shorter one passed ("" if the first fails).
proc longest {sweep} {
    set best ""
    foreach {Th ok} $sweep { if {!$ok} break; set best $Th }
    return $best
}

# ---------------------------------------------------------------- keeper
# Current source on the storage node SN while the enable is low: the smallest DC current (uA)
# that flips each stored value, and the largest charge (fC) in a 100 ps pulse it survives.
proc keeper {cell corner} {
    set nl [netlist $cell]; lassign [cell_pins $cell] en q d
    if {[lindex $nl 4] eq ""} { err "$cell: no storage node found" }
    set VDD [dict get [sim::corner $corner] vdd]
    set IS {}; foreach i {0.5 1 2 3 5 7 10 15 20 30 50 70 100 150 200 300} { lappend IS $i }
    set QS {}; foreach c {0.5 1 2 3 5 7 10 15 20 30 50 70 100} { lappend QS $c }
    set runs {}
    # v: the value stored (Q); the storage node holds !v; the current pushes it towards v
    set ck [string map [list V $VDD] [pwl 0 {{1e-9 V} {2e-9 0}} 2 0]]
    foreach v {1 0} {
        set dd [pwl [expr {$v * $VDD}] {} 2 0]
        set sgn [expr {$v ? 1 : -1}]
        foreach i $IS {
            # DC from 3 ns (ramped in 100 ps), Q read 5 ns later
            lappend runs [list i${v}_[string map {. p} $i] [list n_$en $ck n_$d $dd] 8e-9 [list "meas tran qi${v}_[string map {. p} $i] find v(n_q) at=8e-9"] [list $sgn $i 0]]
        }
        foreach c $QS {
            # a triangle of 100 ps at 3 ns: peak current 2 q / 100 ps
            lappend runs [list c${v}_[string map {. p} $c] [list n_$en $ck n_$d $dd] 8e-9 [list "meas tran qc${v}_[string map {. p} $c] find v(n_q) at=8e-9"] [list $sgn 0 $c]]
        }
    }
    # The current source: I into SN; its PWL altered per run like the inputs
    set rr {}
    foreach r $runs {
        lassign $r tag alts tstop meas src
        lassign $src sgn i c
        if {$i > 0} { set ii [g [expr {$sgn * $i * 1e-6}]]; set iw "0 0 3e-9 0 3.1e-9 $ii 19e-9 $ii 20e-9 $ii" } \
        else { set pk [expr {$sgn * 2 * $c * 1e-15 / 100e-12}]; set iw "0 0 3e-9 0 3.05e-9 [g $pk] 3.1e-9 0 20e-9 0" }
        lappend rr [list $tag [concat $alts [list I_isn $iw]] $tstop $meas]
    }
    set R [session $corner ${cell}_keeper [list [list 1 $nl [list $en n_$en $d n_$d $q n_q [lindex $nl 4] n_sn]]] [list n_$en 2 n_$d 2] $rr \
        [list "CQ n_q 0 [g $::LOAD]" "I_isn 0 n_sn PWL(0 0 3e-9 0 3.05e-9 0 3.1e-9 0 20e-9 0)"]]
    set res {}
    foreach v {1 0} {
        set flip ""
        foreach i $IS { if {[logic [dict get $R qi${v}_[string map {. p} $i]] $VDD] ne $v} { set flip $i; break } }
        set hold ""
        foreach c $QS { if {[logic [dict get $R qc${v}_[string map {. p} $c]] $VDD] eq $v} { set hold $c } else break }
        lappend res $flip $hold
    }
    return $res
}

# ---------------------------------------------------------------- main
set fails {}
set lines {}
foreach cell $CELLS {
    set m [ds::cells::manifest $cell]
    set kind [ds::cells::seq_kind $cell]
    set lim [expr {[dict exists $m limits] ? [dict get $m limits] : {}}]
    set bad {}
    if {"pulse" in $OPT(-what)} {
        if {$kind eq "pulse"} {
            lappend lines "" "### $PREFIX$cell: its own pulse, driving one $LATCH_FOR_PULSE" "" "| corner | pulse width ps | $LATCH_FOR_PULSE captures both values | $LATCH_FOR_PULSE shortest capturing pulse ps | margin |" "|---|---|---|---|---|"
            foreach c $OPT(-corners) {
                lassign [own_pulse $cell $c] pw ok
                set need [min_pulse $LATCH_FOR_PULSE $c]
                set mg [expr {$pw ne "" && $need ne "" ? [format %.2fx [expr {$pw / $need}]] : "-"}]
                lappend lines "| $c | [expr {$pw eq "" ? "none" : [f1 $pw]}] | [expr {$ok ? "yes" : "NO"}] | [expr {$need eq "" ? "none" : $need}] | $mg |"
                if {[dict exists $lim pulse_ps]} {
                    lassign [dict get $lim pulse_ps] lo hi
                    if {$pw eq "" || $pw < $lo || $pw > $hi} { lappend bad "$c: pulse [expr {$pw eq "" ? "none" : [f1 $pw]}] ps outside the stated $lo..$hi ps" }
                    if {!$ok} { lappend bad "$c: $LATCH_FOR_PULSE does not capture from its pulse" }
                }
                if {[dict exists $lim pulse_margin] && ($pw eq "" || $need eq "" || $pw / $need < [dict get $lim pulse_margin])} { lappend bad "$c: margin $mg below the stated [dict get $lim pulse_margin]x" }
            }
        } else {
            lappend lines "" "### $PREFIX$cell: shortest capturing pulse ([expr {$kind eq "ff" ? "CLK high" : "enable high"}], 60 ps ramps, 9 fF)" "" "| corner | shortest pulse ps |" "|---|---|"
            foreach c $OPT(-corners) {
                set w [min_pulse $cell $c]
                lappend lines "| $c | [expr {$w eq "" ? "none up to 600" : $w}] |"
                if {[dict exists $lim min_pulse_ps] && ($w eq "" || $w > [dict get $lim min_pulse_ps])} { lappend bad "$c: shortest capturing pulse [expr {$w eq "" ? "above 600" : $w}] ps above the stated [dict get $lim min_pulse_ps] ps" }
            }
        }
    }
    if {"hold" in $OPT(-what) && $kind ne "pulse"} {
        set sw [hold_sweep $cell ss $HOLD_T]
        set L [longest $sw]
        lappend lines "" "### $PREFIX$cell: longest clock phase every dynamic node holds, ss 100 C" "" "| phase | [join [lmap {t ok} $sw { format %g $t }] { | }] |" "|---[string repeat {|---} [expr {[llength $sw] / 2}]]|" "| holds | [join [lmap {t ok} $sw { expr {$ok ? "yes" : "NO"} }] { | }] |" "" \
            "Longest phase: [expr {$L eq "" ? "below [lindex $HOLD_T 0] s" : "[format %g $L] s (lowest clock, 50 % duty: [format %g [expr {1 / (2 * $L)}]] Hz)"}][expr {$L eq [lindex $HOLD_T end] ? ", the longest tried" : ""}]."
        if {[dict exists $lim hold_ns]} {
            set th [expr {[dict get $lim hold_ns] * 1e-9}]
            set one [hold_sweep $cell ss [list $th]]
            if {![lindex $one 1]} { lappend bad "ss: a dynamic node does not hold a phase of the stated [dict get $lim hold_ns] ns" }
        }
    }
    if {"keeper" in $OPT(-what) && $kind eq "latch"} {
        lappend lines "" "### $PREFIX$cell: keeper (current on the storage node, enable low)" "" "| corner | weakest writer that flips Q=1 uA | flips Q=0 uA | strongest 100 ps disturbance held, Q=1 fC | Q=0 fC |" "|---|---|---|---|---|"
        foreach c $OPT(-corners) {
            lassign [keeper $cell $c] f1 h1 f0 h0
            lappend lines "| $c | [expr {$f1 eq "" ? ">300" : $f1}] | [expr {$f0 eq "" ? ">300" : $f0}] | [expr {$h1 eq "" ? "<0.5" : $h1}] | [expr {$h0 eq "" ? "<0.5" : $h0}] |"
        }
    }
    puts [join $lines \n]; flush stdout; set lines {}
    if {$OPT(-check)} {
        if {![dict size $lim]} { lappend bad "the manifest states no limits" }
        set r [expr {[llength $bad] ? "FAIL ([join $bad {; }])" : "PASS ([join [lmap {k v} $lim { string cat $k " " $v }] {, }])"}]
        puts "LIMITS $T $cell: $r"
        if {[llength $bad]} { lappend fails $cell }
    }
}
exit [expr {[llength $fails] ? 1 : 0}]
