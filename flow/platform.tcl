# The block flow's cell roles, in one place (as an ORFS platform's config.mk), derived from the
# cell manifests (tcl/cells.tcl): sourced by flow/block.tcl (OpenROAD) and flow/synth.tcl
# (Yosys), and asked from the shell by flow/run_block.sh:
#   tclsh flow/platform.tcl PREFIX ROLE     prints the value of one role (names with PREFIX)
# Roles: tap (the tap cell), fills (widest first, as filler_placement wants them), tie (the
# cell whose HI and LO outputs take constants), shifters, driver (the weakest buffer, driving
# the block's inputs in STA), dont_use (manifest dont_use 1), physical (no logic: tap and fills,
# left out of the LVS netlist), synth (cells synthesis may pick), no_access (below),
# flop (the first flip-flop with a plain clock and data pin, not on dont_use),
# vddl_cells (the logic cells the two-supply block may put in its VDDL domain: they get the
# low-voltage Liberty corner tt_lv, views/liberty/liberty.mk).
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]
namespace eval platform {
    # The one list of cells our block flows leave out because OpenROAD's detailed router cannot
    # reach or leave one of their pins. Each is a row of reports/unmet.md; take a cell off here
    # when its fix lands. Empty: dfxtp_1, the last on it (drt left met1 shorts at its D, CLK
    # and Q in ds272, all five met2 tracks crossing them), was redrawn so that its pins keep
    # a met2 column free (cells/dfxtp_1/layout.tcl) and routes in both rows.
    # DS_NO_ACCESS (a list, possibly empty) replaces it, to show the failures.
    variable no_access {}
    if {[info exists ::env(DS_NO_ACCESS)]} { set no_access $::env(DS_NO_ACCESS) }
}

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
    set noap [lmap c $platform::no_access { expr {$c in [ds::cells::names] ? $c : [continue]} }]
    set synth [lmap c [ds::cells::list_cells logic tie] { expr {$c in $dont || $c in $noap ? [continue] : $c} }]
    set pre {{P l} { lmap c $l { string cat $P $c } }}
    dict create \
        tap      [apply $pre $P [ds::cells::tap]] \
        fills    [apply $pre $P $fills] \
        tie      [apply $pre $P $tie] \
        shifters [apply $pre $P [ds::cells::list_cells shifter]] \
        driver   [apply $pre $P [lindex $bufs 0]] \
        dont_use [apply $pre $P $dont] \
        physical [apply $pre $P [concat [ds::cells::tap] $fills]] \
        synth    [apply $pre $P $synth] \
        vddl_cells [apply $pre $P [lmap c [ds::cells::list_cells logic] { expr {$c in $synth ? $c : [continue]} }]] \
        no_access [apply $pre $P $noap] \
        flop     [apply $pre $P [lrange [lmap c [ds::cells::list_cells seq] { expr {
                     [dict exists [ds::cells::manifest $c] ff] && ![dict exists [ds::cells::manifest $c] ff clear]
                     && $c ni $dont ? $c : [continue]} }] 0 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv P role
    if {[catch {puts [dict get [platform::roles $P] $role]} err]} { puts stderr "platform: $err"; exit 1 }
}
