#!/usr/bin/env tclsh
# swing_faults.tcl -- a damaged copy of a cell's simulation netlist whose output PIN settles at
# FRACTION x VPWR in one state, just past or just inside the model check's full-swing limit
# (checks/sim_vs_model.tcl: a 1 at >= 90 % of VPWR, a 0 at <= 10 %), issue 31:
#   tclsh checks/swing_faults.tcl PIN high|low FRACTION PEX SUBCKT MODEL.v MODULE CORNER OUT.spice WORKDIR
# high: a resistor from PIN to VGND lowers PIN's 1 to FRACTION x VPWR (0.89: past, 0.91: inside);
# low: one from PIN to VPWR raises its 0 to FRACTION x VPWR (0.11: past, 0.09: inside).
# The resistor is sized at test time from the clean cell: a DC sweep of a current drawn from
# (high) or pushed into (low) PIN with the inputs in the first state where the model drives PIN
# to that level gives the current I at the target voltage V; R = V / I (high) or (VPWR - V) / I
# (low). The copy is then simulated in that state: PIN must settle within 0.2 % of VPWR of the
# target, or this stops with exit 2. Prints what it did.
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim sim.tcl]
proc die {msg} { puts "swing_faults: $msg"; exit 2 }
if {[llength $argv] != 10} { die "usage: see the head of [info script]" }
lassign $argv pin lvl frac pex sub vmodel module corner out work
if {$lvl ni {high low} || ![string is double -strict $frac] || $frac <= 0 || $frac >= 1} { die "bad arguments '$argv'" }
set C [sim::corner $corner]
set vdd [dict get $C vdd]
set target [expr {$frac * $vdd}]

# the cell, its model and the input state that drives PIN to the level
set text [sim::spice_clean [sim::readfile $pex]]
lassign [sim::subckt_info $text $sub] ports devs
lassign [sim::verilog_cell $vmodel $module] ins outs fns
if {$pin ni $outs} { die "$pin is not an output of $module" }
set want [expr {$lvl eq "high"}]
set state ""
foreach s [sim::states $ins] { if {[sim::feval [dict get $fns $pin] $s] == $want} { set state $s; break } }
if {$state eq ""} { die "$module never drives $pin $lvl" }
set vin [expr {"VDDL" in $ports ? [dict get $C vddl] : $vdd}]

file mkdir $work
set work [file normalize $work]
if {[catch {sim::trimmed_deck [dict get $C section] $devs $work/models_trim.spice} inc]} { die $inc }
# A deck of the cell (TEXT) in STATE, with LOAD lines and a .control body.
proc deck {text load ctl} {
    global inc C ports sub state vdd vin
    set d [list "* swing_faults: $sub" $inc ".temp [dict get $C temp]" ".options rshunt=1e12" $text]
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend d "V$p n_$p 0 $vdd" }
            VGND - VNB { lappend d "V$p n_$p 0 0" }
            VDDL { lappend d "V$p n_$p 0 [dict get $C vddl]" }
            default { if {[dict exists $state $p]} { lappend d "V$p n_$p 0 [expr {[dict get $state $p] * $vin}]" } }
        }
    }
    lappend d "Xdut [join [lmap p $ports { string cat n_$p }]] $sub" {*}$load ".control" {*}$ctl "echo SWING_DONE" "quit" ".endc" ".end"
    join $d "\n"
}
# 1) the clean cell: the current at the target voltage
set n n_[string tolower $pin]
set iload [expr {$lvl eq "high" ? "Iload $n 0 0" : "Iload 0 $n 0"}]
sim::writefile $work/sweep.spice [deck $text [list $iload] [list "dc Iload 0 5m 0.5u" "wrdata $work/sweep.txt v($n)" "echo SWEEP_DONE"]]
if {[catch {sim::run_ngspice $work sweep.spice SWING_DONE} r]} { die "sweep: $r" }
set prev {}
set it ""
foreach l [split [sim::readfile $work/sweep.txt] "\n"] {
    set w [regexp -all -inline {\S+} $l]
    if {[llength $w] < 2 || ![string is double -strict [lindex $w 0]]} continue
    lassign $w i v
    if {$prev ne "" && (($lvl eq "high" && $v <= $target) || ($lvl eq "low" && $v >= $target))} {
        lassign $prev i0 v0
        set it [expr {$i0 + ($i - $i0) * ($target - $v0) / ($v - $v0)}]
        break
    }
    set prev [list $i $v]
}
if {$it eq "" || $it <= 0} { die "$pin $lvl never reaches [format %.4f $target] V under a load up to 5 mA (or is there already)" }
set r [expr {$lvl eq "high" ? $target / $it : ($vdd - $target) / $it}]
set rail [expr {$lvl eq "high" ? "VGND" : "VPWR"}]
# 2) the copy: the resistor inside the cell, before its .ends
set lines [split [sim::readfile $pex] "\n"]
set end [lsearch -regexp -nocase $lines {^\.ends}]
if {$end < 0} { die "no .ends in $pex" }
sim::writefile $out [join [linsert $lines $end [format "Rdamage %s %s %.6g" $pin $rail $r]] "\n"]
# 3) the copy measured in that state
sim::writefile $work/check.spice [deck [sim::spice_clean [sim::readfile $out]] {} [list "op" "let vp = v($n)" "echo RESULT \$&vp"]]
if {[catch {sim::run_ngspice $work check.spice SWING_DONE} log]} { die "check: $log" }
if {![regexp {RESULT (\S+)} $log -> got] || ![string is double -strict $got]} { die "no level from the check run (see $work/ngspice.log)" }
if {abs($got - $target) > 0.002 * $vdd} { die "the copy settles at $got V, not [format %.4f $target] V" }
puts [format "damaged copy %s: %s %s with inputs %s: %.4g ohm to %s (%.4g A at the target); settles at %.4f V = %.4f x VPWR (%.2f V), limit %s" \
    $out $pin $lvl $state $r $rail $it $got [expr {$got / $vdd}] $vdd [expr {$lvl eq "high" ? ">= 0.9" : "<= 0.1"}]]
