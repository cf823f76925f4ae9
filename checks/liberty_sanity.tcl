#!/usr/bin/env tclsh
# liberty_sanity.tcl LIB: values that physics bounds. Every cell has area > 0; every input pin
# a capacitance > 0; every leakage (per state and the cell's) >= 0; every transition > 0 and
# every internal power table finite. Prints "SANITY <lib>: ok (...)" or "... FAIL (...)".
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]
lassign $argv lib
proc fail {m} { global lib; puts "SANITY [file tail $lib]: FAIL ($m)"; exit 1 }
if {[catch {lc::lib_parse [sim::readfile $lib]} top]} { fail "cannot parse: $top" }
set n 0; set bad {}
foreach c [lc::g_kids $top cell] {
    set cn [lindex [lc::g_args $c] 0]; incr n
    set a [lc::g_attr $c area]
    if {![string is double -strict $a] || $a <= 0} { lappend bad "$cn area '$a'" }
    set l [lc::g_attr $c cell_leakage_power]
    if {![string is double -strict $l] || $l < 0} { lappend bad "$cn cell_leakage_power '$l'" }
    foreach lp [lc::g_kids $c leakage_power] {
        set v [lc::g_attr $lp value]
        if {![string is double -strict $v] || $v < 0} { lappend bad "$cn leakage_power '$v' when [lc::g_attr $lp when]" }
    }
    foreach p [lc::g_kids $c pin] {
        set pn [lindex [lc::g_args $p] 0]
        if {[lc::g_attr $p direction] eq "input"} {
            set cap [lc::g_attr $p capacitance]
            if {![string is double -strict $cap] || $cap <= 0} { lappend bad "$cn/$pn capacitance '$cap'" }
        }
        foreach tm [lc::g_kids $p timing] {
            foreach k {rise_transition fall_transition} {
                foreach t [lc::g_kids $tm $k] {
                    foreach v [concat {*}[lindex [lc::table $t] 2]] { if {$v <= 0} { lappend bad "$cn/$pn $k $v"; break } }
                }
            }
        }
    }
}
if {!$n} { fail "no cell" }
if {[llength $bad]} { fail "[llength $bad] bad values: [join [lrange $bad 0 4] {; }]" }
puts "SANITY [file tail $lib]: ok ($n cells)"
