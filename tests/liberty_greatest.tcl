#!/usr/bin/env tclsh
# liberty_greatest.tcl ?FILE? ?DIR?: the unit test of lc::greatest, the characterizer's one
# "greatest" (views/liberty/common.tcl, or the definition in FILE: a damaged copy for the fault
# jobs; DIR: the characterizer's files, views/liberty by default).
# Feeds it unequal inputs in every order (ascending, descending, the greatest in the middle,
# all 24 orders of four values) and fails when it returns another value, saying so when it
# returned the least (min and max changed places). Then checks that every max_transition and
# max_capacitance the characterizer writes (views/liberty/characterize.tcl, sequential.tcl,
# dynamic.tcl) is computed by lc::greatest, so that this test covers them all.
# Prints "GREATEST: ok (...)" or "GREATEST: FAIL (...)".
set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv file dir
if {$file eq ""} { set file [file join $root views liberty common.tcl] }
if {$dir eq ""} { set dir [file join $root views liberty] }
proc fail {m} { puts "GREATEST: FAIL ($m)"; exit 1 }
# the definition alone, from its "proc lc::greatest" line to its end, in an interpreter of its own
set def ""
foreach line [split [read [set f [open $file]]][close $f] \n] {
    if {$def eq "" && ![string match "proc lc::greatest *" $line]} continue
    append def $line \n
    if {[info complete $def]} break
}
if {$def eq ""} { fail "no proc lc::greatest in $file" }
set t [interp create]
$t eval {namespace eval lc {}}
$t eval $def

set bad {}; set n 0
proc try {vals want} {
    global t bad n
    incr n
    if {[catch {$t eval [list lc::greatest $vals]} got]} { lappend bad "{$vals}: error $got"; return }
    if {$got == $want} return
    set least [lindex [lsort -real $vals] 0]
    lappend bad "{$vals}: $got, not $want[expr {$got == $least ? " (the least: min and max changed places)" : ""}]"
}
# Liberty numbers as the characterizer holds them (inv_1 Y's transitions at tt, ns)
try {0.0077971 0.1150512 0.8994884 1.9163750} 1.9163750
try {1.9163750 0.8994884 0.1150512 0.0077971} 1.9163750
try {0.1150512 0.0077971 1.9163750 0.8994884} 1.9163750
# loads (pF) and slews (ns) as the kit's grid gives them, ascending and descending
try {0.0005 0.0015 0.0044 0.013 0.0384 0.1128 0.3316} 0.3316
try [lreverse {0.0005 0.0015 0.0044 0.013 0.0384 0.1128 0.3316}] 0.3316
try {0.01 0.023 0.0531 0.1225 0.2828 0.6528 1.5} 1.5
# the greatest in the middle, the least at either end
try {0.3 0.7 2.5 1.1 0.2} 2.5
try {0.2 1.1 2.5 0.7 0.3} 2.5
# every order of four unequal values
proc perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l { foreach p [perms [lsearch -all -inline -not -exact $l $x]] { lappend out [linsert $p 0 $x] } }
    return $out
}
foreach p [perms {0.1 0.25 1.5 0.9}] { try $p 1.5 }
# exponents, negatives, ties, one value
try {1e-3 0.002 5e-4} 0.002
try {-3.0 -1.0 -2.0} -1.0
try {2 2 1} 2
try {1 2 2} 2
try {0.42} 0.42
# no value is an error, not a number
incr n
if {![catch {$t eval {lc::greatest {}}}]} { lappend bad "{}: no error" }

# every written limit goes through lc::greatest (a literal index or a max of its own would not
# be covered by this test)
set sites 0
foreach fn {characterize.tcl sequential.tcl dynamic.tcl} {
    set path [file join $dir $fn]
    set text [read [set f [open $path]]][close $f]
    foreach {m attr val} [regexp -all -inline {"\s+(max_transition|max_capacitance) : \[f7 ([^;]*)\];"} $text] {
        incr sites
        if {[regexp {^\[lc::greatest [^]]+\]$} $val]} continue
        if {[regexp {^\$(\w+)$} $val -> var] && [regexp "\n\\s*set $var \\\[lc::greatest " $text]} continue
        lappend bad "$fn writes $attr from '$val', not lc::greatest"
    }
    # any other way of writing the attribute
    set all [regexp -all {"\s+(max_transition|max_capacitance) : } $text]
    set ok [regexp -all {"\s+(max_transition|max_capacitance) : \[f7 [^;]*\];"} $text]
    if {$all != $ok} { lappend bad "$fn writes [expr {$all - $ok}] limit(s) in another form" }
}
if {!$sites} { lappend bad "no max_transition or max_capacitance written in $dir" }
if {[llength $bad]} { fail "[llength $bad] of $n cases and $sites written limits: [join [lrange $bad 0 3] {; }]" }
puts "GREATEST: ok ($n cases on [file tail $file]'s lc::greatest; $sites written limits use it)"
