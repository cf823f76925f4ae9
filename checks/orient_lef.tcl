#!/usr/bin/env tclsh
# orient_lef.tcl DEF LEF...: every component of a placed DEF stands in an orientation its
# master's LEF SYMMETRY allows, and a row cell in its row's orientation. OpenROAD's
# check_placement compares neither (a cell with SYMMETRY Y placed FS by hand passes it); a
# cell bound to upright rows (tcl/rows.tcl: SYMMETRY Y, no X) in a mirrored row breaks the row
# conventions its LEF states (docs/templates.md, "Row conventions").
#   N always; FN with Y; FS with X; S with X and Y (a turn by 180); W, E with R90, FW with R90
#   and X, FE with R90 and Y.
#   A master of CLASS CORE or ENDCAP stands on a ROW (its y, its x within the row) in the row's
#   orientation or that flipped in x: N or FN in an N row, FS or S in an FS row.
# The DEF is read by tcl/def.tcl (any statement it cannot read fails this check); a master
# found in no LEF fails it.
# Prints "ORIENT: ok (...)" or "ORIENT: FAIL (...)"; exits 0 only on ok.
source [file join [file dirname [file normalize [info script]]] .. tcl def.tcl]
proc fail {m} { puts "ORIENT: FAIL ($m)"; exit 1 }
if {[llength $argv] < 2} { puts stderr "usage: orient_lef.tcl DEF LEF..."; exit 2 }
set deffile [lindex $argv 0]
if {[catch {ds::lef::macros {*}[lrange $argv 1 end]} M]} { fail $M }
if {[catch {ds::def::read $deffile} d]} { fail $d }

# What each orientation needs of SYMMETRY, and the flip in x of each (same row, same rails).
set needs {N {} FN {Y} FS {X} S {X Y} W {R90} E {R90} FW {R90 X} FE {R90 Y}}
set flip_x {N FN FN N FS S S FS W FE FE W E FW FW E}

set rows [dict get $d rows]
set bad {}; set by {}; set onrow 0
foreach c [dict get $d components] {
    set n [dict get $c name]; set m [dict get $c master]; set o [dict get $c orient]
    if {![dict exists $M $m]} { lappend bad "$n: master $m in no LEF given"; continue }
    set sym [dict get $M $m symmetry]
    set miss [lmap s [dict get $needs $o] { expr {$s in $sym ? [continue] : $s} }]
    if {[llength $miss]} { lappend bad "$n ($m) stands $o, which needs SYMMETRY [join [dict get $needs $o] { }]; its LEF has [expr {[llength $sym] ? "SYMMETRY [join $sym { }]" : "no SYMMETRY"}]" }
    dict incr by "$o"
    if {[lindex [dict get $M $m class] 0] ni {CORE ENDCAP}} continue
    set x [dict get $c x]; set y [dict get $c y]
    set row ""
    foreach r $rows {
        if {[dict get $r y] != $y} continue
        set x0 [dict get $r x]; set x1 [expr {$x0 + max(1, [dict get $r nx]) * max(1, [dict get $r sx])}]
        if {$x >= $x0 && $x < $x1} { set row $r; break }
    }
    if {$row eq ""} { lappend bad "$n ($m, CLASS [dict get $M $m class]) at ($x $y) stands on no ROW"; continue }
    incr onrow
    set ro [dict get $row orient]
    if {$o ne $ro && $o ne [dict get $flip_x $ro]} {
        lappend bad "$n ($m) stands $o in row [dict get $row name] of orientation $ro (want $ro or [dict get $flip_x $ro])"
    }
}
if {[llength $bad]} { fail "[llength $bad] fault(s): [join [lrange $bad 0 4] {; }][expr {[llength $bad] > 5 ? "; ..." : ""}]" }
set ncomp [llength [dict get $d components]]
if {!$ncomp} { fail "$deffile: no components" }
puts "ORIENT: ok ($ncomp components, $onrow of them row cells each in its row's orientation; every orientation allowed by its master's LEF SYMMETRY: [join [lmap {k v} [lsort -stride 2 $by] { string cat $k " " $v }] {, }])"
