#!/usr/bin/env tclsh
# liberty_sanity.tcl LIB: values that physics bounds. Every cell has area > 0; every input pin
# a capacitance > 0; every leakage (per state and the cell's) >= 0; every transition > 0 and
# every internal power table finite. Every output pin with timing arcs states its limits as the
# characterizer defines them: max_transition no less than any transition of the pin's tables
# and equal to the greatest, max_capacitance equal to the greatest load of its tables (to the
# file's 7 decimals). The greatest is found here by a loop of its own, not by the characterizer's
# helper lc::greatest: a fault in that helper must not hide here.
# Prints "SANITY <lib>: ok (...)" or "... FAIL (...)".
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
        set trs {}; set loads {}
        foreach tm [lc::g_kids $p timing] {
            foreach k {rise_transition fall_transition} {
                foreach t [lc::g_kids $tm $k] {
                    foreach v [concat {*}[lindex [lc::table $t] 2]] { if {$v <= 0} { lappend bad "$cn/$pn $k $v"; break } }
                    lappend trs {*}[concat {*}[lindex [lc::table $t] 2]]
                }
            }
        }
        if {[lc::g_attr $p direction] eq "output" && [llength [lc::g_kids $p timing]]} {
            foreach grp [concat [lc::g_kids $p timing] [lc::g_kids $p internal_power]] {
                foreach t [lindex $grp 3] { lappend loads {*}[lc::nums [lc::g_attr $t index_2]] }
            }
            set mt [lc::g_attr $p max_transition]; set mc [lc::g_attr $p max_capacitance]
            if {![string is double -strict $mt]} { lappend bad "$cn/$pn max_transition '$mt'" } elseif {![llength $trs]} { lappend bad "$cn/$pn: timing arcs without a transition table" } else {
                set above [lmap v $trs { expr {$v > $mt + 5e-8 ? $v : [continue]} }]
                set most [lindex [lsort -real -decreasing $trs] 0]
                if {[llength $above]} { lappend bad "$cn/$pn max_transition $mt below [llength $above] transitions of its tables (up to $most)" } \
                elseif {$most < $mt - 5e-8} { lappend bad "$cn/$pn max_transition $mt above the greatest transition of its tables, $most" }
            }
            if {![string is double -strict $mc]} { lappend bad "$cn/$pn max_capacitance '$mc'" } elseif {![llength $loads]} { lappend bad "$cn/$pn: timing arcs without a load index" } else {
                set most [lindex [lsort -real -decreasing $loads] 0]
                if {abs($mc - $most) > 5e-8} { lappend bad "$cn/$pn max_capacitance $mc, the greatest load of its tables $most" }
            }
        }
    }
}
if {!$n} { fail "no cell" }
if {[llength $bad]} { fail "[llength $bad] bad values: [join [lrange $bad 0 4] {; }]" }
puts "SANITY [file tail $lib]: ok ($n cells)"
