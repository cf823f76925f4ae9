# Every row cell of the library in a routed block (issue 1's "a block that uses every cell"):
#   tclsh checks/block_cells.tcl DEF VERILOG PREFIX ?LEFT_OUT?
# The cells are every cell folder (tcl/cells.tcl), so a new folder is asked for with no edit
# here. The routed DEF must hold an instance of each (COMPONENTS: taps and fills too); the
# routed Verilog (written without the physical cells, tap and fill) one of each other cell.
# LEFT_OUT: cells the flow keeps out (flow/platform.tcl no_access), named on the result line;
# they are not asked for.
# Prints "BLOCK_CELLS: PASS (N of M row cells ...)" or "BLOCK_CELLS: FAIL (missing ...)" naming
# every missing cell; exits 0 only on PASS.
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl def.tcl]
proc fail {msg} { puts "BLOCK_CELLS: FAIL ($msg)"; exit 1 }
lassign $argv def vfile P left
if {$P eq "" || ![file readable $def] || ![file readable $vfile]} {
    fail "usage: tclsh checks/block_cells.tcl DEF VERILOG PREFIX ?LEFT_OUT?"
}
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# Masters in the DEF's COMPONENTS (tcl/def.tcl: a statement it cannot read, a component
# without a placement or a count other than the section's fails this check).
if {[catch {ds::def::read $def} d]} { fail $d }
set indef {}
foreach c [dict get $d components] { dict incr indef [dict get $c master] }
# Masters of the Verilog instances: "MASTER NAME ( .PIN(NET), ... );" (comments dropped).
set text [regsub -all {//[^\n]*} [slurp $vfile] ""]
set inv {}
foreach {- m} [regexp -all -inline {\m([A-Za-z_][A-Za-z0-9_]*)\s+\\?\S+\s*\(\s*\.} $text] { dict incr inv $m }

set cells [ds::cells::names]
set want {}; set skipped {}
foreach c $cells { if {$c in $left} { lappend skipped $c } else { lappend want $c } }
set miss_def {}; set miss_v {}
foreach c $want {
    if {![dict exists $indef $P$c]} { lappend miss_def $c }
    if {[dict get [ds::cells::manifest $c] role] ni {tap fill} && ![dict exists $inv $P$c]} { lappend miss_v $c }
}
set bad {}
if {[llength $miss_def]} { lappend bad "missing from [file tail $def]: [join $miss_def { }]" }
if {[llength $miss_v]} { lappend bad "missing from [file tail $vfile]: [join $miss_v { }]" }
if {[llength $bad]} { fail [join $bad {; }] }
set note [expr {[llength $skipped] ? "; left out by the flow (flow/platform.tcl no_access): [join $skipped { }]" : ""}]
puts "BLOCK_CELLS: PASS ([llength $want] of [llength $cells] row cells in the DEF, each with an instance$note)"
