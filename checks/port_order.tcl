#!/usr/bin/env tclsh
# port_order.tcl -- every view of a cell lists its ports in the cell's canonical order (issue 31).
# The canonical order is the cell's pins as its layout.tcl states them; the retargeter numbers
# the layout's ports in that order (read here, not in tcl/cells.tcl, on which Liberty views
# depend). For each CELL in TEMPLATE:
#   schematic   build/T/sch/C.spice, its .subckt line: the canonical order (LVS holds the same
#               schematic to the layout netlist's order: checks/lvs.sh)
#   extraction  build/T/ext/PC.spice and PC_pex.spice, their .subckt lines: the canonical order
#   LEF         the template's LEF view, MACRO PC: its PINs in the canonical order
#   Verilog     cells/C/model.v: its port list is the signal pins in the canonical order, and
#               with USE_POWER_PINS the same signal order with exactly the cell's supply pins
#               (those in the kit's Verilog order, VPWR VGND VPB VNB, that its models share)
#   tclsh checks/port_order.tcl ?-lef LEF? ?-model CELL=FILE? ?-sch CELL=FILE? TEMPLATE CELL ...
# (-lef, -model, -sch: a damaged copy in place of the view.) Prints one line per cell,
# "PORTS T C: ok (...)" or "PORTS T C: FAIL (VIEW 'got', canonical 'want'; ...)", then
# "PORT_ORDER T: PASS (N cells)" or "PORT_ORDER T: FAIL (N of M cells)"; exits 1 on any failure.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl cells.tcl]
source [file join $here .. sim sim.tcl]
cd [file join $here ..]

set lef ""; set over {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv opt val]
    switch -- $opt {
        -lef   { set lef $val }
        -model - -sch { lassign [split $val =] c f; dict set over [string range $opt 1 end] $c $f }
        default { puts stderr "port_order: unknown option $opt"; exit 2 }
    }
}
set cells [lassign $argv t]
if {$t eq "" || ![llength $cells]} { puts stderr "usage: tclsh checks/port_order.tcl ?-lef LEF? ?-model CELL=FILE? ?-sch CELL=FILE? TEMPLATE CELL ..."; exit 2 }
set p [exec tclsh tcl/query.tcl templates/$t.tcl prefix]
if {$lef eq ""} { set lef build/views/lef/$t.lef }

# The ports of .subckt NAME in FILE, in order.
proc subckt_ports {file name} {
    if {![file readable $file]} { return -code error "no file $file" }
    lindex [sim::subckt_info [sim::readfile $file] $name] 0
}
# MACRO -> its PINs in order, for every MACRO of the LEF.
proc lef_pins {file} {
    set r {}; set m ""
    foreach l [split [sim::readfile $file] "\n"] {
        if {[regexp {^MACRO\s+(\S+)} $l -> m]} { dict set r $m {} }
        if {$m ne "" && [regexp {^\s*PIN\s+(\S+)} $l -> pin]} { dict lappend r $m $pin }
        if {$m ne "" && [regexp "^END\\s+$m\\s*$" $l]} { set m "" }
    }
    return $r
}
# MODULE's port list in VFILE, in the order its header lists it (ANSI or not), with the macros
# of DEFINES defined (USE_POWER_PINS: with the power pins). (Kept here, not in sim/sim.tcl, which
# every Liberty view depends on.)
proc verilog_port_list {vfile module {defines {}}} {
    set t [sim::readfile $vfile]
    foreach d $defines { set t "`define $d\n$t" }
    set t [sim::verilog_preprocess $t]
    # (the header's end by string search: a Tcl regexp takes its greediness from its first quantifier)
    if {![regexp -indices "\\mmodule\\s+$module\\M\\s*\\(" $t m]} { return -code error "module $module not found in $vfile" }
    set a [expr {[lindex $m 1] + 1}]
    set b [string first ")" $t $a]
    if {$b < 0} { return -code error "module $module: its port list has no end in $vfile" }
    set names {}
    foreach tok [regexp -all -inline {\[[^\]]*\]|[A-Za-z_][A-Za-z0-9_$]*} [string range $t $a $b-1]] {
        if {[string index $tok 0] eq "\[" || $tok in {input output inout wire reg logic signed unsigned tri supply0 supply1 wand wor}} continue
        lappend names $tok
    }
    return $names
}
proc view {over kind c default} { expr {[dict exists $over $kind $c] ? [dict get $over $kind $c] : $default} }

if {[catch {lef_pins $lef} lp]} { puts "PORT_ORDER $t: FAIL (LEF $lef: $lp)"; exit 1 }
set bad 0
foreach c $cells {
    set errs {}
    if {[catch {
        set pins [dict get [ds::read_dict_file [ds::cells::path $c layout]] pins]
        set want [dict keys $pins]
        set sig [lmap {n a} $pins { expr {[dict get $a use] eq "signal" ? $n : [continue]} }]
        set sup [lmap {n a} $pins { expr {[dict get $a use] ne "signal" ? $n : [continue]} }]
        set sch [view $over sch $c build/$t/sch/$c.spice]
        foreach {what file sub} [list schematic $sch $c extraction build/$t/ext/$p$c.spice $p$c \
                                     "simulation netlist" build/$t/ext/${p}${c}_pex.spice $p$c] {
            if {[catch {subckt_ports $file $sub} got]} { lappend errs "$what: $got"; continue }
            if {$got ne $want} { lappend errs "$what $file '$got'" }
        }
        if {![dict exists $lp $p$c]} {
            lappend errs "LEF: no MACRO $p$c"
        } elseif {[dict get $lp $p$c] ne $want} {
            lappend errs "LEF $lef '[dict get $lp $p$c]'"
        }
        set model [view $over model $c cells/$c/model.v]
        set v [verilog_port_list $model $c]
        if {$v ne $sig} { lappend errs "Verilog $model '$v' (signal pins '$sig')" }
        set vp [verilog_port_list $model $c USE_POWER_PINS]
        set vsig [lmap n $vp { expr {$n in $sup ? [continue] : $n} }]
        if {$vsig ne $sig || [lsort [lmap n $vp { expr {$n in $sup ? $n : [continue]} }]] ne [lsort $sup]} {
            lappend errs "Verilog with USE_POWER_PINS '$vp' (signal pins '$sig', supply pins '$sup')"
        }
    } err]} { lappend errs $err }
    if {[llength $errs]} {
        puts "PORTS $t $c: FAIL ([join $errs {; }]; canonical '[expr {[info exists want] ? $want : {?}}]')"
        incr bad
    } else {
        puts "PORTS $t $c: ok ($want)"
    }
    unset -nocomplain want
}
if {$bad} { puts "PORT_ORDER $t: FAIL ($bad of [llength $cells] cells)"; exit 1 }
puts "PORT_ORDER $t: PASS ([llength $cells] cells: schematic, extraction, LEF and Verilog in the canonical port order)"
