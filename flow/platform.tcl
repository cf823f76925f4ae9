# The block flow's cell roles, in one place (as an ORFS platform's config.mk), derived from the
# cell manifests (tcl/cells.tcl): sourced by flow/block.tcl (OpenROAD) and flow/synth.tcl
# (Yosys), and asked from the shell by flow/run_block.sh:
#   tclsh flow/platform.tcl PREFIX ROLE     prints the value of one role (names with PREFIX)
# Roles: tap (the tap cell), fills (widest first, as filler_placement wants them), tie (the
# cell whose HI and LO outputs take constants), shifters, driver (the weakest buffer, driving
# the block's inputs in STA), dont_use (manifest dont_use 1), physical (no logic: tap and fills,
# left out of the LVS netlist), synth (cells synthesis may pick).
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]
namespace eval platform {}

proc platform::sites {c} { dict get [ds::read_dict_file [ds::cells::path $c layout]] sites }

proc platform::roles {P} {
    set fills [lsort -integer -decreasing -command {apply {{a b} {
        expr {[platform::sites $a] - [platform::sites $b]}}}} [ds::cells::list_cells fill]]
    set tie [ds::cells::list_cells tie]
    if {[llength $tie] != 1} { error "platform: want one tie cell, have '$tie'" }
    set bufs [lsort -dictionary [lsearch -all -inline -glob [ds::cells::list_cells logic] buf_*]]
    if {![llength $bufs]} { error "platform: no buf_* logic cell to drive the inputs" }
    set dont {}
    foreach c [ds::cells::names] { if {[dict get [ds::cells::manifest $c] dont_use]} { lappend dont $c } }
    set synth [lmap c [ds::cells::list_cells logic tie] { expr {$c in $dont ? [continue] : $c} }]
    set pre {{P l} { lmap c $l { string cat $P $c } }}
    dict create \
        tap      [apply $pre $P [ds::cells::tap]] \
        fills    [apply $pre $P $fills] \
        tie      [apply $pre $P $tie] \
        shifters [apply $pre $P [ds::cells::list_cells shifter]] \
        driver   [apply $pre $P [lindex $bufs 0]] \
        dont_use [apply $pre $P $dont] \
        physical [apply $pre $P [concat [ds::cells::tap] $fills]] \
        synth    [apply $pre $P $synth]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv P role
    if {[catch {puts [dict get [platform::roles $P] $role]} err]} { puts stderr "platform: $err"; exit 1 }
}
