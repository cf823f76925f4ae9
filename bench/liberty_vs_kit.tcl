#!/usr/bin/env tclsh
# Validation of the characterization method: compare a cell group written by
# views/liberty/characterize.tcl with the kit's own Liberty group of the same cell (both
# tables on the same grid). Prints per table the median and max relative difference.
#   tclsh bench/liberty_vs_kit.tcl OUR_CELL_LIB KIT_LIB KIT_CELL
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]
lassign $argv ours kitlib kcell
proc cellgroup {text name} {
    set s [string first "cell (\"$name\")" $text]
    if {$s < 0} { lc::die "no cell $name" }
    # the cell group ends at the next top-level cell or the end of the library
    set e [string first "\n    cell (" $text [expr {$s + 5}]]
    if {$e < 0} { set e end }
    set g [lc::lib_parse "library (x) \{ [string range $text $s $e] \}"]
    return [lindex [lc::g_kids $g cell] 0]
}
set kit [cellgroup [sim::readfile $kitlib] $kcell]
set our [cellgroup [sim::readfile $ours] $kcell]
proc tables {cell} {
    set out {}
    foreach pin [lc::g_kids $cell pin] {
        foreach t [lc::g_kids $pin timing] {
            foreach tb [lc::g_kids $t *] { dict set out "[lc::g_args $pin]/[lc::g_attr $t related_pin]/[lc::g_type $tb]" [lc::table $tb] }
        }
        foreach t [lc::g_kids $pin internal_power] {
            foreach tb [lc::g_kids $t *] { dict set out "[lc::g_args $pin]/[lc::g_attr $t related_pin]/[lc::g_type $tb]" [lc::table $tb] }
        }
        foreach a {capacitance rise_capacitance fall_capacitance} {
            if {[lc::g_attr $pin $a] ne ""} { dict set out "[lc::g_args $pin]/$a" [list {0} {0} [list [list [lc::g_attr $pin $a]]]] }
        }
    }
    return $out
}
set K [tables $kit]; set O [tables $our]
foreach k [lsort [dict keys $K]] {
    if {![dict exists $O $k]} { puts [format "%-34s missing in ours" $k]; continue }
    set rk [concat {*}[lindex [dict get $K $k] 2]]; set ro [concat {*}[lindex [dict get $O $k] 2]]
    if {[llength $rk] != [llength $ro]} { puts [format "%-34s size differs" $k]; continue }
    # relative to the table's largest magnitude for power (it crosses zero), else pointwise
    set scale [tcl::mathfunc::max {*}[lmap v $rk { expr {abs($v)} }]]
    set d {}
    foreach a $rk b $ro {
        set den [expr {[string match *power* $k] ? $scale : abs($a)}]
        lappend d [expr {($b - $a) / $den}]
    }
    set ad [lsort -real [lmap x $d { expr {abs($x)} }]]
    set sd [lsort -real $d]
    puts [format "%-34s median %+6.1f %%  max |d| %5.1f %%" $k [expr {100 * [lindex $sd [expr {[llength $sd] / 2}]]}] [expr {100 * [lindex $ad end]}]]
}
