#!/usr/bin/env tclsh
# dc_faults.tcl -- a damaged copy of a cell's extracted netlist that puts it FACTOR x a DC test's
# limit (checks/dc_test.tcl), sized at test time from the clean cell's own measured value, so that
# "just past" (FACTOR 1.05) and "just inside" (0.95) stay so whatever the cell's layout becomes:
#   tclsh checks/dc_faults.tcl tie HI|LO FACTOR NETLIST SUBCKT CORNER OUT.spice WORKDIR
#       a resistor in series with the port (the port's net inside the cell renamed), of
#       (FACTOR x TIE_TOL - the clean drop) / TIE_LOAD: the drop at the stated load becomes
#       FACTOR x the limit (the load is a current source: the drops add exactly)
#   tclsh checks/dc_faults.tcl rails - FACTOR NETLIST SUBCKT CORNER OUT.spice WORKDIR
#       a resistor from VPWR to VGND of VDD / (FACTOR x LEAK_MAX - the clean current): the
#       current drawn becomes FACTOR x the limit, the clean leakage included
# The copy is then measured by the same test: it must come out within 1 % of the target, or this
# stops with exit 2 (a damage that is not what it claims proves nothing). Prints what it did.
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim sim.tcl]
proc die {msg} { puts "dc_faults: $msg"; exit 2 }
if {[llength $argv] != 8} { die "usage: see the head of [info script]" }
lassign $argv mode side f net sub corner out work
if {$mode ni {tie rails} || ($mode eq "tie" && $side ni {HI LO}) || ![string is double -strict $f]} { die "bad arguments '$argv'" }
set L [exec tclsh [file join $here dc_test.tcl] limits]
set vdd [dict get [sim::corner $corner] vdd]

# The DC test's figure for SIDE (tie: mV of drop; rails: A drawn) on netlist N.
proc measure {n dir} {
    global here mode side sub corner
    catch {exec tclsh [file join $here dc_test.tcl] $mode $n $sub $corner $dir} r
    switch $mode {
        tie {
            if {![regexp {HI ([-0-9.]+) mV below VPWR, LO ([-0-9.]+) mV above VGND} $r -> hi lo]} { die "no tie figures from the DC test: $r" }
            return [expr {$side eq "HI" ? $hi : $lo}]
        }
        rails {
            if {![regexp {I\(VDD\) (\S+) A} $r -> i] || ![string is double -strict $i]} { die "no current from the DC test: $r" }
            return $i
        }
    }
}
set clean [measure $net $work/clean]
set text [sim::readfile $net]
set lines [split $text "\n"]
set end [lsearch -regexp -nocase $lines {^\.ends}]
if {$end < 0} { die "no .ends in $net" }
if {$mode eq "tie"} {
    set target [expr {$f * [dict get $L TIE_TOL] * 1e3}]
    set r [expr {($target - $clean) * 1e-3 / [dict get $L TIE_LOAD]}]
    if {$r <= 0} { die "$side already drops $clean mV, at or past the target $target mV" }
    # the port's net inside the cell renamed; the resistor joins it to the port
    set lines [lmap l $lines {
        if {[regexp -nocase {^\s*(\*|\.subckt|\.ends)} $l] || ![llength $l]} { set l } else {
            join [lmap w [regexp -all -inline {\S+} $l] { expr {$w eq $side ? "${side}_int" : $w} }]
        }
    }]
    set lines [linsert $lines $end [format "Rdamage %s %s_int %.6g" $side $side $r]]
    set what [format "%s: %.4g ohm in series (clean drop %.3f mV, target %.3f mV = %g x %g mV)" $side $r $clean $target $f [expr {[dict get $L TIE_TOL] * 1e3}]]
} else {
    set target [expr {$f * [dict get $L LEAK_MAX]}]
    if {$target <= abs($clean)} { die "the clean cell already draws $clean A, past the target $target A" }
    set r [expr {$vdd / ($target - $clean)}]
    set lines [linsert $lines $end [format "Rdamage VPWR VGND %.6g" $r]]
    set what [format "VPWR-VGND: %.4g ohm at %g V (clean %.4g A, target %.4g A = %g x %g A)" $r $vdd $clean $target $f [dict get $L LEAK_MAX]]
}
sim::writefile $out [join $lines "\n"]
set got [measure $out $work/damaged]
if {abs($got - $target) > 0.01 * $target} { die "the copy measures $got, not the target $target: $what" }
puts "damaged copy $out: $what; measured $got"
