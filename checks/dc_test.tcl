#!/usr/bin/env tclsh
# dc_test.tcl -- the stated DC test of a cell with no logic (tap, fill, conb), in ngspice.
#
#   tclsh checks/dc_test.tcl rails|tie NETLIST SUBCKT CORNER OUTDIR   (CORNER: sim/sim.tcl, e.g. tt, ss)
#
# NETLIST is the extracted LVS netlist (checks/extract.sh writes it with layout shorts as 0-ohm
# resistors, so every port is there even when the layout ties two of them).
#   rails: VPWR and VPB at VDD, VGND and VNB at 0; the current drawn from VDD must stay
#          below LEAK_MAX (1 nA): tap and fill cells have no device, so any current is a path.
#   tie:   HI sourcing and LO sinking TIE_LOAD (100 uA, a stated load well above any gate's
#          leakage); HI must be within TIE_TOL (10 mV) of VPWR and LO within 10 mV of VGND.
# Prints "DC <mode> SUBCKT CORNER: ok|FAIL (...)" and exits 0 only on ok; any missing number,
# port or ngspice error is a failure.
#   tclsh checks/dc_test.tcl limits   prints the limits (LEAK_MAX TIE_LOAD TIE_TOL, a dict), so that
#                                     the damages just past and inside them (checks/dc_faults.tcl) use these.
set LEAK_MAX 1e-9
set TIE_LOAD 100e-6
set TIE_TOL  10e-3
if {$argv eq "limits"} { puts [list LEAK_MAX $LEAK_MAX TIE_LOAD $TIE_LOAD TIE_TOL $TIE_TOL]; exit 0 }
source [file join [file dirname [file normalize [info script]]] .. sim sim.tcl]

lassign $argv MODE NET SUB CORNER OUT
proc die {msg} { global MODE SUB CORNER; puts "DC $MODE $SUB $CORNER: FAIL ($msg)"; exit 1 }
if {[llength $argv] != 5 || $MODE ni {rails tie} || [catch {sim::corner $CORNER} C]} {
    puts stderr "usage: dc_test.tcl rails|tie NETLIST SUBCKT CORNER OUTDIR (corners: [sim::corner_names])"; exit 2
}
set text [sim::readfile $NET]
if {[catch {sim::subckt_info $text $SUB} r]} { die "$NET: $r" }
lassign $r ports devs
foreach p {VPWR VGND VPB VNB} { if {$p ni $ports} { die "port $p missing from the extracted netlist" } }
if {$MODE eq "tie"} { foreach p {HI LO} { if {$p ni $ports} { die "port $p missing" } } }
# ngspice rejects 0-ohm resistors: the layout's shorts become 1 mohm.
set text [sim::zero_ohm_to $text 1e-3]

file mkdir $OUT
set OUT [file normalize $OUT]
set vdd [dict get $C vdd]; set temp [dict get $C temp]
if {[catch {sim::trimmed_deck [dict get $C section] $devs $OUT/models_trim.spice} inc]} { die $inc }
set d [list "* DC $MODE test of $SUB, $CORNER ($vdd V, $temp C)" $inc ".temp $temp" $text]
set conn {}
foreach p $ports {
    switch -- $p {
        VPWR - VPB { lappend d "V$p n_$p 0 $vdd" }
        VGND - VNB { lappend d "V$p n_$p 0 0" }
        HI { lappend d "IHI n_HI 0 $TIE_LOAD" }
        LO { lappend d "ILO n_VDDLOAD n_LO $TIE_LOAD" "VLOAD n_VDDLOAD 0 $vdd" }
        default { lappend d "R$p n_$p 0 1e9" }
    }
    lappend conn n_$p
}
# rails: a leakage figure, at the leakage gmin (sim/sim.tcl LEAK_GMIN)
lappend d "Xdut $conn $SUB" ".control" {*}[expr {$MODE eq "rails" ? [list [sim::leak_cmd]] : {}}] "op"
lappend d "let ivdd = -i(vVPWR) - i(vVPB)" "echo RESULT i_vdd \$&ivdd"
if {$MODE eq "tie"} { lappend d "let vhi = v(n_HI)" "let vlo = v(n_LO)" "echo RESULT v_hi \$&vhi" "echo RESULT v_lo \$&vlo" }
lappend d "echo DC_TEST_DONE" "quit" ".endc" ".end"
sim::writefile $OUT/dc_$MODE.spice "[join $d \n]\n"
if {[catch {sim::run_ngspice $OUT dc_$MODE.spice DC_TEST_DONE} log]} { die $log }
foreach l [split $log "\n"] {
    if {[regexp {^RESULT (\S+) (\S+)} $l -> k v]} { set R($k) $v }
}
foreach k [expr {$MODE eq "tie" ? {i_vdd v_hi v_lo} : {i_vdd}}] {
    if {![info exists R($k)] || ![string is double -strict $R($k)]} { die "no value for $k (see $OUT/ngspice.log)" }
}
if {$MODE eq "rails"} {
    set msg [format "I(VDD) %.4g A, limit %.3g A" $R(i_vdd) $LEAK_MAX]
    if {abs($R(i_vdd)) >= $LEAK_MAX} { die $msg }
} else {
    set dh [expr {$vdd - $R(v_hi)}]; set dl $R(v_lo)
    set msg [format "HI %.3f mV below VPWR, LO %.3f mV above VGND at %g A, limit %g mV" [expr {$dh*1e3}] [expr {$dl*1e3}] $TIE_LOAD [expr {$TIE_TOL*1e3}]]
    if {$dh >= $TIE_TOL || $dl >= $TIE_TOL || $dh < 0 || $dl < 0} { die $msg }
}
puts "DC $MODE $SUB $CORNER: ok ($msg)"
