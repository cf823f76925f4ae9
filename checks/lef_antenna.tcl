#!/usr/bin/env tclsh
# lef_antenna.tcl -- the LEF's antenna figures against the extracted layout.
#
#   tclsh checks/lef_antenna.tcl LEF EXTDIR ?tol=0.01?
#
# For every signal pin of every MACRO in LEF, from the cell's LVS netlist EXTDIR/<MACRO>.spice
# (Magic's extraction of the layout: each MOSFET with w, l, ad, as in um and um^2):
#   gate area = sum of W x L of the transistors whose gate is on the pin's net,
#   diffusion area = sum of the drain (ad) and source (as) areas on the pin's net.
# Each must equal the pin's ANTENNAGATEAREA / ANTENNADIFFAREA within tol (relative, default
# 1 %: the LEF prints 6 decimals, the netlist 5 significant digits) plus 1e-6 um^2; a pin
# whose net has gate (diffusion) area must state the figure, and a figure on a net without
# any is wrong. Power pins (USE POWER / GROUND) are not antenna pins and are skipped.
# Prints one line per figure and "ANTENNA <lef>: OK (N figures)" or "... FAIL (..)"; exit 1 on
# any disagreement, 2 on a missing file.
source [file join [file dirname [file normalize [info script]]] .. sim sim.tcl]
proc die {m} { puts "ANTENNA: ERROR $m"; exit 2 }
if {[llength $argv] < 2} { die "usage: lef_antenna.tcl LEF EXTDIR ?tol=0.01?" }
lassign $argv LEF EXT
set TOL 0.01
foreach a [lrange $argv 2 end] {
    if {![regexp {^tol=([0-9.eE+-]+)$} $a -> TOL]} { die "bad option $a" }
}
if {![file readable $LEF]} { die "cannot read $LEF" }

# LEF: macro -> pin -> {use U dir D ANTENNAGATEAREA v ANTENNADIFFAREA v}
set M {}; set macro ""; set pin ""
foreach l [split [sim::readfile $LEF] "\n"] {
    set w [regexp -all -inline {\S+} $l]
    switch -- [lindex $w 0] {
        MACRO { set macro [lindex $w 1]; set pin ""; dict set M $macro {} }
        PIN   { if {$macro ne ""} { set pin [lindex $w 1]; dict set M $macro $pin {use SIGNAL dir INPUT} } }
        END   { if {$pin ne "" && [lindex $w 1] eq $pin} { set pin "" } elseif {[lindex $w 1] eq $macro} { set macro "" } }
        USE - DIRECTION - ANTENNAGATEAREA - ANTENNADIFFAREA {
            if {$macro ne "" && $pin ne ""} {
                set k [dict get {USE use DIRECTION dir ANTENNAGATEAREA ANTENNAGATEAREA ANTENNADIFFAREA ANTENNADIFFAREA} [lindex $w 0]]
                if {[dict exists $M $macro $pin $k] && $k ni {use dir}} { die "$macro/$pin: $k given twice" }
                dict set M $macro $pin $k [lindex $w 1]
            }
        }
    }
}
if {![dict size $M]} { puts "ANTENNA $LEF: FAIL (no MACRO)"; exit 1 }

proc addto {var key x} { upvar 1 $var d; dict set d $key [expr {([dict exists $d $key] ? [dict get $d $key] : 0.0) + $x}] }
set nfig 0; set bad {}
dict for {macro pins} $M {
    set net [file join $EXT $macro.spice]
    if {![file readable $net]} { die "cannot read $net" }
    # net -> {gate um^2 diff um^2} over the MOSFETs (X lines of a sky130_fd_pr__*fet_* model)
    set A {}
    foreach l [sim::spice_lines [sim::readfile $net]] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* [lindex $w 0]] || ![regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $w 5]]} continue
        lassign [lrange $w 1 4] d g s
        set par {}
        foreach t [lrange $w 6 end] { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set par [string tolower $k] $v } }
        foreach k {w l ad as} { if {![dict exists $par $k]} { die "$net: device [lindex $w 0] has no $k" } }
        foreach k {m mult nf} { if {[dict exists $par $k] && [dict get $par $k] != 1} { die "$net: device [lindex $w 0] has $k=[dict get $par $k] (not supported)" } }
        addto A $g.gate [expr {[dict get $par w] * [dict get $par l]}]
        foreach {n k} [list $d ad $s as] { addto A $n.diff [dict get $par $k] }
    }
    dict for {pin p} $pins {
        if {[dict get $p use] in {POWER GROUND}} continue
        foreach {fig kind} {ANTENNAGATEAREA gate ANTENNADIFFAREA diff} {
            set ext [expr {[dict exists $A $pin.$kind] ? [dict get $A $pin.$kind] : 0.0}]
            set lef [expr {[dict exists $p $fig] ? [dict get $p $fig] : ""}]
            if {$lef eq "" && $ext == 0} continue
            incr nfig
            if {$lef eq ""} { lappend bad "$macro/$pin: no $fig, the layout has [format %.6f $ext] um^2"; puts "  $macro $pin $fig missing, extraction [format %.6f $ext] FAIL"; continue }
            set ok [expr {abs($lef - $ext) <= $TOL * $ext + 1e-6}]
            puts [format "  %s %s %s LEF %.6f extraction %.6f%s" $macro $pin $fig $lef $ext [expr {$ok ? "" : " FAIL"}]]
            if {!$ok} { lappend bad [format "%s/%s %s %.6f, extraction %.6f um^2" $macro $pin $fig $lef $ext] }
        }
    }
}
if {!$nfig} { puts "ANTENNA $LEF: FAIL (no antenna figure and no gate or diffusion on any pin)"; exit 1 }
if {[llength $bad]} { puts "ANTENNA $LEF: FAIL ([llength $bad] of $nfig figures off by more than [expr {$TOL * 100}] %: [join [lrange $bad 0 4] {; }])"; exit 1 }
puts "ANTENNA $LEF: OK ($nfig figures of [dict size $M] cells within [expr {$TOL * 100}] % of the extraction)"
exit 0
