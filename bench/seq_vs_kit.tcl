#!/usr/bin/env tclsh
# seq_vs_kit.tcl -- reports/sequentials.md: our dfxtp_1 against the kit's (hd and hs), same bench.
#
#   tclsh bench/seq_vs_kit.tcl OURS_DS272_LIB OURS_DS333_LIB KIT_HD_LIB KIT_HS_LIB ENERGY_LOG
#
# The four Liberty files hold dfxtp_1 characterized by our own characterizer
# (views/liberty/characterize.tcl, views/liberty/sequential.tcl) at tt: ours from the extracted
# cells (views/lib), the kit's from the kit cells extracted the same way (bench/seq_report.sh).
# Read at one table point: clock-to-Q at CLK slew 0.0531 ns and Q load 3.43 fF (kit grid
# points); setup and hold at CLK and D slews of 0.01 ns. ENERGY_LOG: the lines of
# bench/seq_energy.tcl (energy per cycle at 10 % data activity).
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]
lassign $argv L272 L333 LHD LHS ELOG
proc cellgroup {lib} {
    set G [lc::lib_parse [sim::readfile $lib]]
    # a cell group alone (the characterizer's fragment) or a library
    if {[lc::g_type $G] eq "cell"} { return $G }
    foreach c [lc::g_kids $G cell] { if {[string match *dfxtp_1 [lc::g_args $c]]} { return $c } }
    error "no dfxtp_1 in $lib"
}
proc timing {cell pin type} {
    foreach p [lc::g_kids $cell pin] {
        if {[lc::g_args $p] ne $pin} continue
        foreach t [lc::g_kids $p timing] { if {[lc::g_attr $t timing_type] eq $type} { return $t } }
    }
    error "no $type timing on $pin"
}
proc at {tg tab x y} { lc::interp2 [lc::table [lindex [lc::g_kids $tg $tab] 0]] $x $y }
set E {}
foreach l [split [sim::readfile $ELOG] "\n"] {
    if {[regexp {^ENERGY (\S+) \S+: ([0-9.]+) fJ/cycle} $l -> k v]} { dict set E $k $v }
}
set rows {}
foreach {label lib ekey} [list "ds272 (ours)" $L272 ds272 "ds333 (ours)" $L333 ds333 "sky130_fd_sc_hd" $LHD hd "sky130_fd_sc_hs" $LHS hs] {
    set c [cellgroup $lib]
    set area [lc::g_attr $c area]
    set q [timing $c Q rising_edge]
    set su [timing $c D setup_rising]; set ho [timing $c D hold_rising]
    set r [list $label [lc::g_args $c] [format %.2f $area]]
    foreach tab {cell_rise cell_fall} { lappend r [format %.1f [expr {1000 * [at $q $tab 0.0531329 0.0034346]}]] }
    foreach tg [list $su $ho] { foreach tab {rise_constraint fall_constraint} { lappend r [format %.1f [expr {1000 * [at $tg $tab 0.01 0.01]}]] } }
    lappend r [expr {[dict exists $E $ekey] ? [dict get $E $ekey] : "-"}]
    lappend rows $r
}
puts "# dfxtp_1 against the kit's dfxtp_1 (issue 14 item 6)"
puts ""
puts "Made by `bench/seq_report.sh` (its commands below). Every timing figure comes from one"
puts "characterizer on one kind of netlist: our views/liberty/characterize.tcl"
puts "(views/liberty/sequential.tcl) at tt (1.80 V, 25 C) on Magic's C-only extraction of each"
puts "cell, ours from build/<T>/ext and the kit's extracted from the kit GDS"
puts "(bench/extract_kit_cell.sh; hs from \$FLOW_HOME/platforms/sky130hs). Clock-to-Q at a CLK"
puts "slew of 0.0531 ns and a Q load of 3.43 fF; setup and hold at CLK and D slews of 0.01 ns"
puts "(rise/fall: D rising/falling; the smallest time with a clock-to-Q no more than 10 % above"
puts "its value with D far from the edge). Energy per clock cycle at 10 % data activity:"
puts "bench/seq_energy.tcl (200 MHz, Q toggling in 2 of 20 cycles, 3.4 fF on Q, VPWR only)."
puts ""
puts "| cell | Liberty name | area um2 | clk-to-Q rise ps | clk-to-Q fall ps | setup rise ps | setup fall ps | hold rise ps | hold fall ps | energy fJ/cycle |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach r $rows { puts "| [join $r { | }] |" }
puts ""
puts "## dfxtp_1"
puts ""
puts "A static master-slave flip-flop of four clocked inverters (C2MOS), the clock devices on the"
puts "rail side: master input (D to M while CLK is low), master feedback (Mb to M while CLK is high),"
puts "slave input (Mb to S while CLK is high), slave feedback (Q to S while CLK is low), with M to Mb"
puts "and S to Q inverters and two clock inverters (clkn, clkp). Q is the slave's feedback input: the"
puts "flop holds its state at any clock rate, but Q must settle within the clock's high phase: the"
puts "Liberty's min_pulse_width is measured at the smallest load, and a heavily loaded Q needs a"
puts "longer high phase (not characterized per load). The kit's flop buffers its Q apart from the"
puts "slave loop; ours saves that inverter. Layout and the format it needed: docs/cell-format.md (split gates, pp contacts, node"
puts "columns, gate net aliases, met2 tracks); cells/dfxtp_1/layout.tcl."
puts ""
# Sites from the Liberty areas and each row's site (hd's is ds272's, hs's ds333's: templates/).
source [file join [file dirname [file normalize [info script]]] .. tcl schema.tcl]
set sites {}
foreach r $rows t {ds272 ds333 ds272 ds333} {
    set T [ds::read_dict_file [file join [file dirname [file normalize [info script]]] .. templates $t.tcl]]
    set w [dict get $T site width]; set h [dict get $T height]
    lappend sites [list [expr {round([lindex $r 2] / ($w * $h))}] [format %.2f [expr {[lindex $r 2] / $h}]] $h]
}
lassign $sites s272 s333 shd shs
puts "Area: [lindex $s272 0] sites in ds272 ([lindex $s272 1] x [lindex $s272 2] um), [lindex $s333 0] in ds333 ([lindex $s333 1] x [lindex $s333 2] um), against hd's [lindex $shd 0]"
puts "and hs's [lindex $shs 0] (reports/unmet.md)."
