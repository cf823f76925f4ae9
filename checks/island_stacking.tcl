#!/usr/bin/env tclsh
# island_stacking.tcl DEF TEMPLATE_FILE CELL_FILE...: the row rule of cells that break a row
# convention (tcl/rows.tcl: a well island, or hvtp/lvtn pieces at a row edge; their LEF has
# SYMMETRY Y, no X) on a placed DEF, across both rails. Such a cell stands in an upright row
# (N or FN) only, where no other such cell can be across either of its rails (the rows above
# and below are mirrored): a bound cell standing FS or S (a mirrored row) is a fault, and so
# is any two bound cells in adjacent rows closer in x than nwell.2a + 2 nwell overhangs (their
# wells and implants reach no further), whatever their orientations. There is no exception:
# the block flows stand bound cells in upright rows only (flow/domains.tcl, flow/vddl.tcl).
# Which cells are bound comes from the cell sources (tcl/rows.tcl), not from the LEF, so a LEF
# that claims X symmetry for one does not hide it (checks/orient_lef.tcl judges the LEF's word).
# The DEF is read by tcl/def.tcl: a statement it cannot read, a component without a placement
# or a count other than the section's fails this check.
# Prints "STACKING: ok (...)" or "STACKING: FAIL (...)"; any unreadable input is a failure.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl schema.tcl]
source [file join $here .. tcl geometry.tcl]
source [file join $here .. tcl rows.tcl]
source [file join $here .. tcl def.tcl]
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

if {[catch {ds::def::read $def} d]} { fail $d }
set dbu [dict get $d dbu]
set inst {}
foreach c [dict get $d components] {
    set master [dict get $c master]
    if {![dict exists $bound $master]} continue
    lappend inst [list [dict get $c name] $master [expr {[dict get $c x] / double($dbu)}] [expr {[dict get $c y] / double($dbu)}] [dict get $c orient] [dict get $bound $master]]
}
set bad {}; set pairs 0
foreach i $inst {
    lassign $i ni - xi yi oi wi
    if {$oi ni {N FN}} { lappend bad "$ni stands $oi (a mirrored row)" }
    foreach j $inst {
        lassign $j nj - xj yj - wj
        if {[string compare $ni $nj] >= 0 || abs(abs($yi - $yj) - $H) > 1e-6} continue
        incr pairs
        set rail [expr {(($yi < $yj) == ($oi in {N FN})) ? "VPWR" : "VGND"}]
        set gap [expr {max($xi, $xj) - min($xi + $wi, $xj + $wj)}]
        if {$gap < $reach - 1e-6} {
            lappend bad [format "%s and %s in adjacent rows across the %s rail, %s in x (want %.2f um apart)" $ni $nj $rail \
                [expr {$gap < 0 ? "overlapping" : [format "%.3f um apart" $gap]}] $reach]
        }
    }
}
if {[llength $bad]} { fail "[llength $bad] fault(s): [join [lrange $bad 0 2] {; }]" }
puts "STACKING: ok ([llength $inst] cells bound to upright rows, all in upright rows; $pairs pairs in adjacent rows, each [format %.2f $reach] um apart or more; [llength [dict get $d components]] components read)"
