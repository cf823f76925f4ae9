#!/usr/bin/env tclsh
# Our Liberty next to the kit's Liberty at the same table point, as a Markdown section.
#   tclsh bench/vs_kit_liberty.tcl "TEMPLATES" CELL...
# For each cell, template and corner: area, input pin capacitance, cell_rise/cell_fall and
# rise/fall_transition interpolated (bilinear, the Liberty convention) at an input slew of
# 0.05 ns and a load of 0.0092 pF (four kit inv_1 inputs), and cell leakage; ours from
# views/lib/<T>_<corner>.lib, the kit's from its sky130_fd_sc_hd Liberty of the same corner.
# Stops with an error if a cell, pin or table is missing on either side.
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]
set SLEW 0.05; set LOAD 0.0092
lassign $argv TEMPLATES
set CELLS [lrange $argv 1 end]
if {![llength $CELLS]} { puts stderr "usage: vs_kit_liberty.tcl \"TEMPLATES\" CELL..."; exit 2 }

# The text of one cell group of a Liberty file, parsed (the kit's file is large: cut first).
proc cell_group {text cell file} {
    set s [string first "cell (\"$cell\")" $text]
    if {$s < 0} { set s [string first "cell (\"$cell\")" [string map {"cell(" "cell ("} $text]] }
    if {$s < 0} { lc::die "no cell $cell in $file" }
    set depth 0; set i [string first "\{" $text $s]
    for {set j $i} {$j < [string length $text]} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    set g [lc::lib_parse "library (x) \{ [string range $text $s $j] \}"]
    return [lindex [lc::g_kids $g cell] 0]
}
proc figures {cg cell file} {
    global SLEW LOAD
    set r [dict create area [lc::g_attr $cg area] leak [lc::g_attr $cg cell_leakage_power]]
    set ins {}; set out {}
    foreach p [lc::g_kids $cg pin] {
        set dir [lc::g_attr $p direction]
        if {$dir eq "input"} { lappend ins [lindex [lc::g_args $p] 0] [lc::g_attr $p capacitance] }
        if {$dir eq "output"} { set out $p }
    }
    if {$out eq "" || ![llength $ins]} { lc::die "$cell in $file: no input or output pin" }
    dict set r cin [lindex $ins 1]
    set tm [lindex [lc::g_kids $out timing] 0]
    if {$tm eq ""} { lc::die "$cell in $file: no timing group" }
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set t [lindex [lc::g_kids $tm $k] 0]
        if {$t eq ""} { lc::die "$cell in $file: no $k" }
        dict set r $k [lc::interp2 [lc::table $t] $SLEW $LOAD]
    }
    return $r
}
set KITLIB $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set out {}
lappend out "## From the Liberty files: ours next to the kit's at the same table point" ""
lappend out "Made by \`tclsh bench/vs_kit_liberty.tcl \"$TEMPLATES\" $CELLS\` (part of \`make reports/vs_kit.md\`)."
lappend out "Both values are read from the Liberty tables (bilinear interpolation) at an input slew of $SLEW ns and a load of $LOAD pF; ours from views/lib, the kit's from its sky130_fd_sc_hd Liberty of the same corner. Ratio = ours / kit. Times in ps, capacitance in fF, leakage in nW (the Liberty's cell_leakage_power)." ""
foreach corner {tt ss} {
    set cn [dict get [sim::corner $corner] name]
    set kf $KITLIB/sky130_fd_sc_hd__$cn.lib
    set ktext [sim::readfile $kf]
    lappend out "### $cn" ""
    lappend out "| cell | template | area um2 | Cin fF | tpLH ps | tpHL ps | rise ps | fall ps | leakage nW |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach cell $CELLS {
        set kc [dict get [lc::cellinfo $cell] kit]
        set k [figures [cell_group $ktext $kc $kf] $kc $kf]
        foreach t $TEMPLATES {
            set of [file join $lc::ROOT views lib ${t}_$cn.lib]
            set o [figures [cell_group [sim::readfile $of] $t\__$cell $of] $t\__$cell $of]
            set row "| $cell | $t |"
            foreach {key scale} {area 1 cin 1000 cell_rise 1000 cell_fall 1000 rise_transition 1000 fall_transition 1000 leak 1} {
                set a [expr {[dict get $o $key] * $scale}]; set b [expr {[dict get $k $key] * $scale}]
                append row [format " %.3g (%.2fx) |" $a [expr {$b != 0 ? $a / $b : "inf"}]]
            }
            lappend out $row
        }
        set row "| kit $kc | |"
        foreach {key scale} {area 1 cin 1000 cell_rise 1000 cell_fall 1000 rise_transition 1000 fall_transition 1000 leak 1} {
            append row [format " %.3g |" [expr {[dict get $k $key] * $scale}]]
        }
        lappend out $row
    }
    lappend out ""
}
puts [join $out "\n"]
