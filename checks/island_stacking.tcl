#!/usr/bin/env tclsh
# island_stacking.tcl DEF TEMPLATE_FILE CELL_FILE...: the row rule of cells that break a row
# convention (tcl/rows.tcl: a well island, or hvtp/lvtn pieces at a row edge; their LEF has no
# X symmetry) on a placed DEF, across both rails. Such a cell stands in an upright row (N, FN),
# where no other such cell can be across either of its rails (the rows above and below are
# mirrored). The one exception, which the block flows make on purpose: its twin, the same cell
# at the same x in the mirrored row above, sharing its VPWR rail, flipped in y only (N with FS,
# FN with S): mirror images, clean in both decks (make check jobs <T>.rows_aligned.*).
# Any two such cells in adjacent rows that are not twins must stand at least
# nwell.2a + 2 nwell overhangs apart in x (their wells and implants do not reach further); but
# across a VPWR rail two cells of two twin pairs may stand closer (the flows put pairs side by
# side): each pair is mirror-symmetric about that rail, so what one pair shows the other at the
# rail is what two such cells show each other side by side in one upright row (any placement).
# Prints "STACKING: ok (...)" or "STACKING: FAIL (...)"; any unreadable input is a failure.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl schema.tcl]
source [file join $here .. tcl geometry.tcl]
source [file join $here .. tcl rows.tcl]
proc fail {m} { puts "STACKING: FAIL ($m)"; exit 1 }
if {[llength $argv] < 3} { puts stderr "usage: island_stacking.tcl DEF TEMPLATE_FILE CELL_FILE..."; exit 2 }
lassign $argv def tfile
if {[catch {ds::validate_template [ds::read_dict_file $tfile]} t]} { fail $t }
set H [dict get $t height]; set prefix [dict get $t prefix]
set reach [expr {[ds::rule nwell_s] + 2 * [dict get $t nwell overhang]}]

# The cells that break a row convention, with their widths.
set bound {}
foreach cf [lrange $argv 2 end] {
    if {[catch {ds::validate_cell [ds::read_dict_file $cf] $t} c]} { fail $c }
    if {[catch {ds::row_faults $c $t [ds::cell_geometry $c $t]} f]} { fail $f }
    if {[llength $f]} { dict set bound $prefix[dict get $c name] [expr {[dict get $c sites] * [dict get $t site width]}] }
}

if {[catch {open $def} fh]} { fail "cannot read $def" }
set text [read $fh]; close $fh
if {![regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)} $text -> dbu]} { fail "$def: no UNITS DISTANCE MICRONS" }
if {![regexp {COMPONENTS\s+\d+\s*;(.*?)END\s+COMPONENTS} $text -> comps]} { fail "$def: no COMPONENTS" }
set inst {}
foreach {- name master x y orient} [regexp -all -inline -- {-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $comps] {
    if {![dict exists $bound $master]} continue
    lappend inst [list $name $master [expr {$x / double($dbu)}] [expr {$y / double($dbu)}] $orient [dict get $bound $master]]
}
# twins: b the same master as a, at a's x, one row up, a upright and b its mirror in y only
proc twins {a b H} {
    lassign $a - ma xa ya oa; lassign $b - mb xb yb ob
    expr {$ma eq $mb && abs($xa - $xb) < 1e-6 && abs($yb - $ya - $H) < 1e-6 && "$oa $ob" in {{N FS} {FN S}}}
}
set bad {}; set pairs 0
# the members of twin pairs
set paired {}
foreach i $inst { foreach j $inst { if {[twins $i $j $H]} { lappend paired [lindex $i 0] [lindex $j 0] } } }
foreach i $inst {
    lassign $i ni - xi yi oi wi
    # mirrored rows: only as the twin of the cell below
    if {$oi ni {N FN}} {
        set ok 0
        foreach j $inst { if {[twins $j $i $H]} { set ok 1 } }
        if {!$ok} { lappend bad "$ni stands $oi (a mirrored row) without its twin below" }
    }
    foreach j $inst {
        lassign $j nj - xj yj - wj
        if {[string compare $ni $nj] >= 0 || abs(abs($yi - $yj) - $H) > 1e-6} continue
        incr pairs
        if {[twins $i $j $H] || [twins $j $i $H]} continue
        set rail [expr {(($yi < $yj) == ($oi in {N FN})) ? "VPWR" : "VGND"}]
        if {$rail eq "VPWR" && $ni in $paired && $nj in $paired} continue
        set gap [expr {max($xi, $xj) - min($xi + $wi, $xj + $wj)}]
        if {$gap < $reach - 1e-6} {
            lappend bad [format "%s and %s in adjacent rows across the %s rail, %s in x (want %.2f um apart, or twins)" $ni $nj $rail \
                [expr {$gap < 0 ? "overlapping" : [format "%.3f um apart" $gap]}] $reach]
        }
    }
}
if {[llength $bad]} { fail "[llength $bad] fault(s): [join [lrange $bad 0 2] {; }]" }
puts "STACKING: ok ([llength $inst] cells bound to upright rows, $pairs pairs in adjacent rows: twins, twin pairs across VPWR or apart)"
