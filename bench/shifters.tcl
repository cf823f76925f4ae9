#!/usr/bin/env tclsh
# shifters.tcl -- level-shifter benches: the VDDL sweep, delay versus temperature, energy and
# power at 0.4 V / 1 MHz, static currents, and the 1 ms hold of the dynamic nodes.
#
# usage: tclsh bench/shifters.tcl ?-src schematic|ds272|ds333? ?-corners "tt ss ss_cold"?
#            ?-what "sweep temp power static hold"? ?-drive ideal|inv? ?-reuse 0|1? ?-out DIR?
#            ?-hold_vddl "1.2 0.4"? CELL...
#   -src schematic: cells/<cell>/schematic.spice (before layout); ds272 / ds333: the
#        C-extracted netlist build/<T>/ext/<T>__<cell>_pex.spice.
# Prints Markdown on stdout; exits 1 with "shifters: FAIL: ..." on any ngspice error or
# missing measurement.
#
# Bench (every mode): VPWR = VPB = VDDH of the corner, VGND = VNB = 0; A is driven by an
# inverter on VDDL (nfet 0.65 / pfet 1.00, L 0.15: an inv_1), so the input edge and the
# current A sinks (a pass transistor's source sits on A in the Wilson-mirror shifters) are
# real; X drives 9 fF (about four hd inv_1 gates).
#
# sweep: ONE ngspice session per cell and corner loads the models once and sweeps VDDL from
#   0.70 V down to 0.25 V in 50 mV steps with `alter`. The half period at VDDL V is
#   hp = 10 ns x 10^((0.70 - V) / 0.10) below 0.70 V (10 ns at and above): delays grow about
#   10x per 100 mV in this range. A is low for hp, then two full cycles; X must be >= 90 % of
#   VDDH at the end of each high half and <= 10 % at the end of each low half (4 samples):
#   full swing within hp. The figure is the lowest VDDL from which every higher grid value passes.
# temp: tt, one session per cell: tpLH / tpHL (A at VDDL/2 to X at VDDH/2, second cycle) at
#   -40 0 25 85 125 C and VDDL 0.4, 0.6, 1.2 V.
# power: tt 25 C, VDDL 0.4 V, 1 MHz input: energy per transition (VPWR + VDDL charge x
#   supply over one period, halved) and the average power over that period.
# static: currents from VPWR (+VPB) and from VDDL with A held low and high (an ideal source), VDDL
#   1.2 V and 0.4 V, 3 ms after the edge (the mirror nodes settle slowly), at tt and ss 100 C.
# hold: one edge of A, then A static for 2 ms, at ss 100 C and ss -40 C, VDDL 1.2 and 0.4 V (-hold_vddl):
#   X must be full swing (>= 90 % / <= 10 %) 1 ms after the edge and still 1 ms later.
source [file join [file dirname [file normalize [info script]]] .. sim sim.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]

proc fail {msg} { puts stderr "shifters: FAIL: $msg"; exit 1 }
proc fmt {x} { format %.4g $x }

set ROOT [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

# corner -> model section, VDDH, temperature, from the one corner table (sim/sim.tcl)
foreach c {tt ss ss_cold} {
    set CORNER($c) [list [dict get [sim::corner $c] section] [dict get [sim::corner $c] vdd] [dict get [sim::corner $c] temp]]
}
array set OPT {-src schematic -corners {tt ss ss_cold} -what {sweep temp power static hold} -out build/shifters -drive ideal -reuse 0 -hold_vddl {1.2 0.4}}
set CELLS {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string index $a 0] eq "-"} {
        if {![info exists OPT($a)] || $i + 1 >= [llength $argv]} { fail "bad option $a" }
        set OPT($a) [lindex $argv [incr i]]
    } else { lappend CELLS $a }
}
if {![llength $CELLS]} { set CELLS [ds::cells::list_cells shifter] }
# one work folder per netlist source, so that runs on drafts, ds272 and ds333 can go in parallel
set OUT [file normalize [file join $OPT(-out) [file tail $OPT(-src)]]]
file mkdir $OUT

set SWEEP {1.20 1.00 0.90 0.80 0.70 0.65 0.60 0.55 0.50 0.45 0.40 0.35 0.30 0.25}
set TEMPS {-40 0 25 85 125}
set TVDDL {0.4 0.6 1.2}
set CLOAD 9e-15
set EDGE 50e-12

# A = VDDL - p: an ideal source (E) or an inv_1 on VDDL (-drive inv).
proc driver {} {
    if {$::OPT(-drive) eq "ideal"} { return [list "EDA a 0 vddl p 1"] }
    return [list "XDP a p vddl vddl sky130_fd_pr__pfet_01v8 w=1.0 l=0.15" "XDN a p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"]
}
proc netlist {cell} {
    global OPT ROOT
    if {$OPT(-src) eq "schematic"} { return [file join $ROOT cells $cell schematic.spice] }
    if {[file isdirectory $OPT(-src)]} {
        # a drafts folder; a cell without a draft there is read from its cell folder
        set f [file join $OPT(-src) $cell.spice]
        if {[file exists $f]} { return $f }
        return [file join $ROOT cells $cell schematic.spice]
    }
    return [file join $ROOT build $OPT(-src) ext $OPT(-src)__${cell}_pex.spice]
}
proc subname {cell} {
    global OPT
    if {$OPT(-src) eq "schematic" || [file isdirectory $OPT(-src)]} { return $cell }
    return $OPT(-src)__$cell
}
# The bench around the DUT: returns deck lines (no .control). VL: initial VDDL.
proc bench {cell sec vdd temp vl dir} {
    global CLOAD
    set f [netlist $cell]
    if {![file readable $f]} { fail "$cell: no netlist $f" }
    set text [sim::spice_clean [sim::readfile $f]]
    # zero-ohm LVS ties (VPWR-VPB, VGND-VNB) join nodes the bench joins already
    set text [lindex [sim::drop_zero_ohm $text] 0]
    lassign [sim::subckt_info $text [subname $cell]] ports devs
    foreach d {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} { if {$d ni $devs} { lappend devs $d } }
    set inc [sim::trimmed_deck $sec $devs $dir/models.spice]
    set nodes {}
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            VDDL { lappend nodes vddl }
            A { lappend nodes a }
            X { lappend nodes x }
            default { lappend nodes $p }
        }
    }
    foreach need {vddl a x vpwr} { if {$need ni $nodes} { fail "$cell: port for $need missing ($ports)" } }
    return [list "* shifters bench: $cell ($f), section $sec, VDDH $vdd V, $temp C" \
        $inc ".temp $temp" ".options method=gear reltol=1e-4" \
        "Vh vpwr 0 DC $vdd" "Vl vddl 0 DC $vl" \
        "Vp p 0 DC 0" \
        {*}[driver] \
        "XDUT [join $nodes] [subname $cell]" "Cl x 0 $CLOAD" $text]
}
# Control lines: one transient of A low for hp then two cycles, VDDL $v and half period $hp
# (ngspice variables); prints a line "R <tag> v ok x1 x2 x3 x4 tplh tphl".
proc cycle_ctl {tag vdd} {
    global EDGE
    set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]; set mid [expr {0.5 * $vdd}]
    return [list \
        "alter vl dc = \$v" \
        "let per = 2 * hp" "let ts = hp / 400" "let tstop = 5.01 * hp" \
        "set hps = \"\$&hp\"" "set pers = \"\$&per\"" "set tss = \"\$&ts\"" "set tst = \"\$&tstop\"" \
        "alter @vp\[pulse\] = \[ \$v 0 \$hps $EDGE $EDGE \$hps \$pers \]" \
        "tran \$tss \$tst" \
        "let vm = \$v / 2" \
        "let t2 = 1.99 * hp" "let t3 = 2.99 * hp" "let t4 = 3.99 * hp" "let t5 = 4.99 * hp" \
        "let x2 = -1" "let x3 = 9" "let x4 = -1" "let x5 = 9" "let ta_r = 0" "let ta_f = 0" "let tx_r = -1" "let tx_f = -1" \
        "meas tran x2 find v(x) at=\$&t2" "meas tran x3 find v(x) at=\$&t3" \
        "meas tran x4 find v(x) at=\$&t4" "meas tran x5 find v(x) at=\$&t5" \
        "meas tran ta_r when v(a)=\$&vm rise=2" "meas tran ta_f when v(a)=\$&vm fall=2" \
        "meas tran tx_r when v(x)=$mid rise=2" "meas tran tx_f when v(x)=$mid fall=2" \
        "let tplh = tx_r - ta_r" "let tphl = tx_f - ta_f" \
        "let ok = (x2 >= $hi) & (x3 <= $lo) & (x4 >= $hi) & (x5 <= $lo)" \
        "echo R $tag \$v \$&ok \$&x2 \$&x3 \$&x4 \$&x5 \$&tplh \$&tphl" \
        "destroy all"]
}
proc hp_of {} {
    return [list "let hp = 10e-9" "if \$v < 0.7" "let hp = 10e-9 * 10^((0.7 - \$v) / 0.1)" "end"]
}
# A run whose deck is unchanged reuses its result (-reuse 1: parallel per-cell runs, then one
# run over all cells that only assembles the report).
proc run {dir lines} {
    set deck "[join $lines \n]\n"
    if {$::OPT(-reuse) && [file exists $dir/deck.spice] && [file exists $dir/result.log]
        && [sim::readfile $dir/deck.spice] eq $deck} { return [sim::readfile $dir/result.log] }
    file delete -force $dir/result.log
    sim::writefile $dir/deck.spice $deck
    if {[catch {sim::run_ngspice $dir deck.spice BENCH_DONE {^Note:|^meas tran .* failed!$|out of interval|gmin stepping failed}} log]} { fail $log }
    sim::writefile $dir/result.log $log
    return $log
}
# R lines -> list of {tag v ok x.. tplh tphl}; a failed measurement prints no number.
proc rlines {log} {
    set r {}
    foreach l [split $log \n] { if {[regexp {^R (\S+) (.*)$} $l -> tag rest]} { lappend r [list $tag {*}$rest] } }
    return $r
}

proc job_sweep {cell c} {
    global CORNER SWEEP OUT
    lassign $CORNER($c) sec vdd temp
    set dir $OUT/$cell/sweep_$c; file mkdir $dir
    set d [bench $cell $sec $vdd $temp 0.7 $dir]
    lappend d ".control" "set noaskquit" "foreach v $SWEEP" {*}[hp_of] {*}[cycle_ctl $c $vdd] "end" "echo BENCH_DONE" ".endc" ".end"
    return [rlines [run $dir $d]]
}
proc job_temp {cell} {
    global TEMPS TVDDL OUT
    set dir $OUT/$cell/temp; file mkdir $dir
    set d [bench $cell tt 1.80 25 1.2 $dir]
    lappend d ".control" "set noaskquit" "foreach t $TEMPS" "option temp = \$t" "foreach v $TVDDL" {*}[hp_of] {*}[cycle_ctl T\$t 1.80] "end" "end" "echo BENCH_DONE" ".endc" ".end"
    return [rlines [run $dir $d]]
}
# 1 MHz at 0.4 V, tt 25 C: A low 250 ns, high 500 ns, low 500 ns; charge over the second
# cycle (one rise and one fall of X) from VPWR and VDDL.
proc job_power {cell} {
    global OUT EDGE
    set dir $OUT/$cell/power; file mkdir $dir
    set d [bench $cell tt 1.80 25 0.4 $dir]
    lappend d ".control" "set noaskquit" \
        "alter @vp\[pulse\] = \[ 0.4 0 250n $EDGE $EDGE 500n 1u \]" \
        "tran 0.1n 2.25u" "let tplh = -1" "let tphl = -1" \
        "meas tran qh integ i(vh) from=1.25u to=2.25u" "meas tran ql integ i(vl) from=1.25u to=2.25u" \
        "let en = -(qh * 1.8 + ql * 0.4)" "let pav = en / 1u" \
        "meas tran tplh trig v(a) val=0.2 rise=2 targ v(x) val=0.9 rise=2" \
        "meas tran tphl trig v(a) val=0.2 fall=2 targ v(x) val=0.9 fall=2" \
        "echo R P \$&en \$&pav \$&tplh \$&tphl" "echo BENCH_DONE" ".endc" ".end"
    return [rlines [run $dir $d]]
}
# DC currents into the cell: the bench inverter on VDDL is replaced by ideal sources (A held).
proc job_static {cell c} {
    global CORNER OUT
    lassign $CORNER($c) sec vdd temp
    set dir $OUT/$cell/static_$c; file mkdir $dir
    set d [bench $cell $sec $vdd $temp 1.2 $dir]
    set d [lmap l $d { if {[string match "XD\[PN\] *" $l] || [string match "EDA *" $l]} continue; set l }]
    # static currents: leakage figures, at the leakage gmin (sim/sim.tcl LEAK_GMIN)
    lappend d "Va a 0 pulse(0 0 1n 50p 50p 1 2)" ".control" "set noaskquit" [sim::leak_cmd]
    foreach v {1.2 0.4} {
        foreach s {0 1} {
            # settle from an edge (a dynamic node is left as an edge leaves it), then DC
            lappend d "alter vl dc = $v" "alter @va\[pulse\] = \[ [expr {$s ? 0 : $v}] [expr {$s ? $v : 0}] 1n 50p 50p 1 2 \]" \
                "tran 1u 3m" "meas tran ih find i(vh) at=3m" "meas tran il find i(vl) at=3m" \
                "echo R S$s $v \$&ih \$&il" "destroy all"
        }
    }
    lappend d "echo BENCH_DONE" ".endc" ".end"
    return [rlines [run $dir $d]]
}
# hold: edge at 1 ns, then A static for 1 ms.
proc job_hold {cell c} {
    global CORNER OUT EDGE OPT
    lassign $CORNER($c) sec vdd temp
    set dir $OUT/$cell/hold_$c; file mkdir $dir
    set d [bench $cell $sec $vdd $temp 1.2 $dir]
    lappend d ".control" "set noaskquit"
    foreach v $OPT(-hold_vddl) {
        foreach s {1 0} {
            # p is the inverter's input: A = !p. s = 1: A rises at 1 us and stays; s = 0: falls.
            set p0 [expr {$s ? $v : 0}]; set p1 [expr {$s ? 0 : $v}]
            lappend d "alter vl dc = $v" "alter @vp\[pulse\] = \[ $p0 $p1 1u $EDGE $EDGE 1 2 \]" \
                "tran 1u 2.001m" "meas tran xe find v(x) at=2.001m" "meas tran xm find v(x) at=1.001m" \
                "echo R H$s $v \$&xm \$&xe" "destroy all"
        }
    }
    lappend d "echo BENCH_DONE" ".endc" ".end"
    return [rlines [run $dir $d]]
}

# ---------------------------------------------------------------- run and report
set R {}
foreach cell $CELLS {
    foreach w $OPT(-what) {
        switch -- $w {
            sweep  { foreach c $OPT(-corners) { dict set R $cell sweep $c [job_sweep $cell $c] } }
            temp   { dict set R $cell temp [job_temp $cell] }
            power  { dict set R $cell power [job_power $cell] }
            static { foreach c {tt ss} { dict set R $cell static $c [job_static $cell $c] } }
            hold   { foreach c {ss ss_cold} { dict set R $cell hold $c [job_hold $cell $c] } }
            default { fail "unknown -what $w" }
        }
    }
}
proc num {x} { expr {[string is double -strict $x] ? $x : "nan"} }
proc lowest {rows} {
    set low "none"
    foreach r $rows {
        lassign $r tag v ok
        if {$ok ne "1"} break
        set low $v
    }
    return $low
}
set cmd "tclsh bench/shifters.tcl -src $OPT(-src) -drive $OPT(-drive) -corners \"$OPT(-corners)\" -what \"$OPT(-what)\" $CELLS"
puts "<!-- made by: $cmd -->"
if {"sweep" in $OPT(-what)} {
    puts "\n### Lowest VDDL with full swing (X >= 90 % / <= 10 % of VDDH within the half period hp), netlist: $OPT(-src)\n"
    puts "| cell | [join $OPT(-corners) { | }] |"
    puts "|---|[string repeat ---| [llength $OPT(-corners)]]"
    foreach cell $CELLS {
        set row {}
        foreach c $OPT(-corners) { lappend row [lowest [dict get $R $cell sweep $c]] }
        puts "| $cell | [join $row { | }] |"
    }
    puts "\n### Sweep detail: tpLH / tpHL in ns at each VDDL (x: no full swing within hp)\n"
    puts "| cell | corner | [join $SWEEP { | }] |"
    puts "|---|---|[string repeat ---| [llength $SWEEP]]"
    foreach cell $CELLS {
        foreach c $OPT(-corners) {
            set row {}
            foreach r [dict get $R $cell sweep $c] {
                lassign $r tag v ok x2 x3 x4 x5 tplh tphl
                if {$ok ne "1"} { lappend row x; continue }
                lappend row "[fmt [expr {[num $tplh] * 1e9}]] / [fmt [expr {[num $tphl] * 1e9}]]"
            }
            puts "| $cell | $c | [join $row { | }] |"
        }
    }
}
if {"temp" in $OPT(-what)} {
    puts "\n### Delay versus temperature, tt (VDDH 1.80 V), tpLH / tpHL in ns\n"
    puts "| cell | VDDL | [join $TEMPS { C | }] C |"
    puts "|---|---|[string repeat ---| [llength $TEMPS]]"
    foreach cell $CELLS {
        foreach v $TVDDL {
            set row {}
            foreach t $TEMPS {
                set cellv "-"
                foreach r [dict get $R $cell temp] {
                    lassign $r tag vv ok x2 x3 x4 x5 tplh tphl
                    if {$tag eq "T$t" && $vv == $v} {
                        set cellv [expr {$ok eq "1" ? "[fmt [expr {[num $tplh]*1e9}]] / [fmt [expr {[num $tphl]*1e9}]]" : "x"}]
                    }
                }
                lappend row $cellv
            }
            puts "| $cell | $v | [join $row { | }] |"
        }
    }
}
if {"power" in $OPT(-what)} {
    puts "\n### Energy and power at VDDL 0.4 V, 1 MHz, tt 25 C (thesis, 45 nm, as context: 4.106 ns, 12.78 nW)\n"
    puts "| cell | energy per cycle (fJ) | average power (nW) | tpLH (ns) | tpHL (ns) |"
    puts "|---|---|---|---|---|"
    foreach cell $CELLS {
        lassign [lindex [dict get $R $cell power] 0] tag e p tplh tphl
        if {$tplh <= 0 || $tphl <= 0} { puts "| $cell | - | - | no full-swing edge within the 500 ns half period | - |"; continue }
        puts "| $cell | [fmt [expr {[num $e]*1e15}]] | [fmt [expr {[num $p]*1e9}]] | [fmt [expr {[num $tplh]*1e9}]] | [fmt [expr {[num $tphl]*1e9}]] |"
    }
}
if {"static" in $OPT(-what)} {
    puts "\n### Static current (pA) from VPWR and from VDDL, A held low (A=0) and high (A=1)\n"
    puts "| cell | corner | VDDL | VPWR A=0 | VPWR A=1 | VDDL A=0 | VDDL A=1 |"
    puts "|---|---|---|---|---|---|---|"
    foreach cell $CELLS {
        foreach c {tt ss} {
            foreach v {1.2 0.4} {
                set m {}
                foreach r [dict get $R $cell static $c] { lassign $r tag vv ih il; if {$vv == $v} { dict set m $tag [list $ih $il] } }
                set cells {}
                foreach k {0 1} { lappend cells [fmt [expr {-[num [lindex [dict get $m S$k] 0]]*1e12}]] }
                foreach k {0 1} { lappend cells [fmt [expr {-[num [lindex [dict get $m S$k] 1]]*1e12}]] }
                puts "| $cell | $c | $v | [join $cells { | }] |"
            }
        }
    }
}
if {"hold" in $OPT(-what)} {
    puts "\n### Hold: X 1 ms and 2 ms after the last edge, A static (V)\n"
    puts "| cell | corner | VDDL | A=1: X at 1 / 2 ms | A=0: X at 1 / 2 ms | holds 1 ms |"
    puts "|---|---|---|---|---|---|"
    foreach cell $CELLS {
        foreach c {ss ss_cold} {
            lassign $CORNER($c) sec vdd
            foreach v $OPT(-hold_vddl) {
                set m {}
                foreach r [dict get $R $cell hold $c] { lassign $r tag vv xm xe; if {$vv == $v} { dict set m $tag [list [num $xm] [num $xe]] } }
                lassign [dict get $m H1] a1 b1; lassign [dict get $m H0] a0 b0
                set ok [expr {$a1 >= 0.9*$vdd && $b1 >= 0.9*$vdd && $a0 <= 0.1*$vdd && $b0 <= 0.1*$vdd ? "yes" : "NO"}]
                puts "| $cell | $c | $v | [fmt $a1] / [fmt $b1] | [fmt $a0] / [fmt $b0] | $ok |"
            }
        }
    }
}
