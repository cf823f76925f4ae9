# Our instances against kit cells in a placed DEF (flow/kit_block.sh): how often one of ours
# sits side by side with a kit cell in a row (x abutting) and across a shared rail from one
# (rows touching, x overlapping), so the kit-mixed block is known to test abutment.
#   tclsh flow/kit_neighbours.tcl DEF PREFIX LEF..    prints abut_side N, abut_rail N
# The DEF is read by tcl/def.tcl and the sizes by its LEF reader: a statement it cannot read,
# a component without a placement, a count other than the section's or a master in no LEF
# given prints "KIT_NEIGHBOURS: FAIL (...)" and exits 1.
source [file join [file dirname [file normalize [info script]]] .. tcl def.tcl]
proc fail {m} { puts "KIT_NEIGHBOURS: FAIL ($m)"; exit 1 }
lassign $argv def p
if {[catch {ds::lef::macros {*}[lrange $argv 2 end]} size]} { fail $size }
if {[catch {ds::def::read $def} d]} { fail $d }
set dbu [dict get $d dbu]
set insts {}
foreach c [dict get $d components] {
    set m [dict get $c master]
    if {![dict exists $size $m]} { fail "[dict get $c name]: master $m in no LEF given" }
    lappend insts [list [expr {[dict get $c x] / double($dbu)}] [expr {[dict get $c y] / double($dbu)}] \
        [dict get $size $m w] [dict get $size $m h] [string match $p* $m]]
}
set side 0; set rail 0
foreach a $insts {
    lassign $a ax ay aw ah ao
    if {!$ao} continue
    foreach b $insts {
        lassign $b bx by bw bh bo
        if {$bo} continue
        if {abs($ay - $by) < 1e-3 && (abs($ax + $aw - $bx) < 1e-3 || abs($bx + $bw - $ax) < 1e-3)} { incr side }
        if {(abs($ay + $ah - $by) < 1e-3 || abs($by + $bh - $ay) < 1e-3) && $bx < $ax + $aw - 1e-3 && $ax < $bx + $bw - 1e-3} { incr rail }
    }
}
puts "abut_side $side"
puts "abut_rail $rail"
