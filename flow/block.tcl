# OpenROAD flow of the test block on one template's rows (openroad -exit flow/block.tcl).
# env: DS_ROOT (repo), DS_T (template name), DS_LEF (our LEF), DS_NETLIST (Yosys netlist), DS_LIB (Liberty),
#      DS_OUT (output folder), DS_UTIL (target core utilization, percent), DS_TOP (top module,
#      default ds_block), DS_PERIOD (clock period in ns, default 2.0; the port clk when the
#      netlist has one, else a virtual clock).
# A netlist with lo_<n> cells (flow/synth.tcl DS_DOMAINS) gets a VDDL domain: flow/domains.tcl.
# A netlist with flip-flops gets a clock tree of our clock buffers (clkbuf_*).
# Writes DS_OUT/: block.def, block.v (routed, with power pins, for LVS), block.odb,
#   drt.rpt (router DRC), timing.rpt, metrics.txt (key value lines read by flow/report.sh).
# Reads the kit's tech LEF (sky130_fd_sc_hd__nom.tlef: layers, vias, rules), then our LEF
# (our SITE and cells); no kit cell is used.
set root $::env(DS_ROOT); set T $::env(DS_T); set out $::env(DS_OUT)
set util $::env(DS_UTIL)
set top [expr {[info exists ::env(DS_TOP)] ? $::env(DS_TOP) : "ds_block"}]
set period [expr {[info exists ::env(DS_PERIOD)] ? $::env(DS_PERIOD) : 2.0}]
source $root/tcl/schema.tcl
set tmpl [ds::read_dict_file $root/templates/$T.tcl]
set P    [dict get $tmpl prefix]
set SITE [dict get $tmpl site name]
set H    [dict get $tmpl height]
# Cell roles (tap, fills, shifters, driver, physical-only) from the manifests.
source $root/flow/platform.tcl
set ROLE [platform::roles $P]
file mkdir $out
set metrics [open $out/metrics.txt w]
proc metric {k v} { puts $::metrics "$k $v"; flush $::metrics }
proc stage {name body} {
    set t0 [clock milliseconds]
    uplevel 1 $body
    metric time_$name [format %.2f [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
# DS_THREADS: threads for OpenROAD (default 1: make check runs many jobs at once).
set_thread_count [expr {[info exists ::env(DS_THREADS)] ? $::env(DS_THREADS) : 1}]
# On an error the database is kept (DS_OUT/failed.odb) for a look at what went wrong.
proc die {msg} {
    puts "BLOCK-ERROR: $msg"
    if {[catch {write_db $::out/failed.odb}]} { puts "BLOCK-ERROR: no database written" }
    exit 1
}
metric template $T
metric util_target $util

# Routing tracks of the template's rows (flow/tracks.tcl).
source $root/flow/tracks.tcl
if {[catch {ds_tracks::of $tmpl} tracks]} { die $tracks }

stage read {
    read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $::env(DS_LEF)
    read_liberty $::env(DS_LIB)
    read_verilog $::env(DS_NETLIST)
    link_design $top
}
# Level shifters (VDDL domain inputs), if the netlist holds any: flow/vddl.tcl places them and
# delivers VDDL on its own met2 stripe.
set ls_cells [lmap i [[ord::get_db_block] getInsts] {
    expr {[[$i getMaster] getName] in [dict get $ROLE shifters] ? $i : [continue]} }]
metric level_shifters [llength $ls_cells]
set pin_excl {}
set domains [expr {[llength [lsearch -all -glob [lmap i [[ord::get_db_block] getInsts] { $i getName }] lo_*]] > 0}]
metric domains [expr {$domains ? "VDDL band + VPWR core" : "one (VPWR)"}]
if {$domains} { source $root/flow/domains.tcl }
set seqm [lmap c [ds::cells::list_cells seq] { string cat $P $c }]
set flops [lmap i [[ord::get_db_block] getInsts] { expr {[[$i getMaster] getName] in $seqm ? $i : [continue]} }]
metric flops [llength $flops]

# ---------------------------------------------------------------- floorplan
stage floorplan {
    if {$domains} {
        lassign [domains::floorplan $util $SITE [dict get $tmpl site width] $H [expr {2 * $H}]] nb nh
        metric band_rows $nb
        metric core_rows $nh
    } else {
        initialize_floorplan -utilization $util -aspect_ratio 1.0 -core_space [expr {2 * $H}] -site $SITE
    }
    ds_tracks::make $tracks
    # Tap policy of the template: taps in every row, checkerboard, at most max_distance from
    # any diffusion (LU.2/LU.3): a tap every 2 x distance in a row, the next row offset by
    # distance; 1 um kept for the tap width and the cell edge margins.
    set tap [dict get $tmpl tap]
    set tapdist [expr {[dict get $tap max_distance] - 1.0}]
    metric tap_distance $tapdist
    tapcell -tapcell_master [dict get $ROLE tap] -distance $tapdist
    if {$domains} {
        # in the netlist's order (ls_0, ls_1, ...: pairs of one cell)
        set byname {}
        foreach i $ls_cells { dict set byname [$i getName] $i }
        metric shifter_pairs [domains::place_shifters [lmap n [lsort -dictionary [dict keys $byname]] { dict get $byname $n }] [dict get $ROLE tap]]
    } elseif {[llength $ls_cells]} {
        source $root/flow/vddl.tcl
        set cx [vddl::place $ls_cells 0.3]
        metric vddl_stripe_x [format %.3f $cx]
        # No signal pin on the top edge near the VDDL stripe's pin.
        set pin_excl [list -exclude top:[expr {$cx - 2.0}]-[expr {$cx + 2.0}]]
    }
    # I/O pins on met2 (top/bottom) and met3 (left/right).
    place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 {*}$pin_excl
}

# ---------------------------------------------------------------- power grid
# met1 followpins on our rails (width from the template), met4 verticals, met5 horizontals,
# supply pins on met5. A VDDL net, if the block holds level shifters, gets its own met2
# stripes over the shifter column (flow/vddl.tcl), never the shared rails.
stage pdn {
  if {$domains} {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
    domains::connect
    domains::pdn $H [dict get $tmpl rail met1_w]
    lassign [domains::deliver $H] nst nbar
    metric vddl_stubs $nst
    metric vgnd_bars $nbar
  } else {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    if {[llength $ls_cells]} { add_global_connection -net VDDL -pin_pattern {^VDDL$} -power }
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met5
    add_pdn_stripe -grid grid -layer met1 -width [dict get $tmpl rail met1_w] -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.0 -offset 13.5
    add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch [expr {10 * $H}] -offset [expr {5 * $H}]
    add_pdn_connect -grid grid -layers {met1 met4}
    add_pdn_connect -grid grid -layers {met4 met5}
    pdngen
    if {[llength $ls_cells]} { metric vddl_vias [vddl::deliver] }
  }
}

# ---------------------------------------------------------------- placement
# Flip-flops (dfxtp_1's met2 wires cover its D and CLK pins) get DS_FF_PAD sites (default 2) of
# room on each side, for the router's met1 escapes.
set ffpad [expr {[info exists ::env(DS_FF_PAD)] ? $::env(DS_FF_PAD) : 2}]
if {[llength $flops] && $ffpad > 0} { set_placement_padding -masters $seqm -left $ffpad -right $ffpad }
metric ff_padding_sites $ffpad
stage place {
    global_placement -density [expr {min(0.95, $util / 100.0 + 0.1)}]
    place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 {*}$pin_excl
    detailed_placement
    if {[catch {check_placement -verbose} err]} { die "check_placement: $err" }
}
# The clock tree from our clock buffers (the flip-flops' clock pins are its sinks).
set clkbufs [lsearch -all -inline -glob [dict get $ROLE synth] ${P}clkbuf_*]
if {[llength $flops]} {
    stage cts {
        create_clock -name clk -period $period [get_ports clk]
        set_wire_rc -signal -layer met2
        set_wire_rc -clock -layer met3
        clock_tree_synthesis -buf_list $clkbufs -root_buf [lindex $clkbufs end] -sink_clustering_enable
        detailed_placement
        if {[catch {check_placement -verbose} err]} { die "check_placement after CTS: $err" }
    }
    set nbuf 0
    foreach i [[ord::get_db_block] getInsts] { if {[[$i getMaster] getName] in $clkbufs && [string match clk* [$i getName]]} { incr nbuf } }
    metric cts "[llength $flops] sinks, $nbuf clock buffers ([join [lmap c $clkbufs { string range $c [string length $P] end }] {, }])"
} else {
    metric cts "none (no flip-flop)"
}
stage fill {
    # Fill every gap with our fill cells (widest first); no signal pins, so before routing.
    # The placement blockages (flow/domains.tcl: above the shifter pairs) kept logic cells
    # out; fill goes there too.
    foreach b [[ord::get_db_block] getBlockages] { odb::dbBlockage_destroy $b }
    filler_placement [dict get $ROLE fills]
    if {[catch {check_placement -verbose} err]} { die "check_placement after fill: $err" }
    # The supply pins of what CTS and fill added (the VDDL band: domains::connect).
    if {!$domains} { global_connect }
    if {$domains} {
        metric band_instances [domains::connect]
        if {[catch {domains::check_fence [concat [dict get $ROLE physical]]} err]} { die $err }
    }
}

# ---------------------------------------------------------------- routing
stage groute {
    set_routing_layers -signal [expr {[info exists ::env(DS_ROUTE_BOTTOM)] ? $::env(DS_ROUTE_BOTTOM) : "met1"}]-[expr {[info exists ::env(DS_ROUTE_TOP)] ? $::env(DS_ROUTE_TOP) : "met4"}]
    global_route -congestion_iterations 50 -verbose
}
# DS_DRT_END_ITER (tests only): stop the detailed router early, to show the route gate fails.
set drt_args {}
if {[info exists ::env(DS_DRT_END_ITER)]} {
    lappend drt_args -droute_end_iter $::env(DS_DRT_END_ITER)
    metric drt_end_iter $::env(DS_DRT_END_ITER)
}
stage droute {
    if {[info exists ::env(DS_DRT_ARGS)]} { lappend drt_args {*}$::env(DS_DRT_ARGS) }
    detailed_route -output_drc $out/drt.rpt -verbose 1 {*}$drt_args
}

# ---------------------------------------------------------------- numbers
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
unset -nocomplain n a cnt
set n(all) 0; set n(logic) 0; set n(tap) 0; set n(fill) 0; set a(logic) 0.0; set a(tap) 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]; incr n(all)
    set ar [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    switch -- [$m getType] {
        CORE_SPACER  { incr n(fill) }
        CORE_WELLTAP { incr n(tap); set a(tap) [expr {$a(tap) + $ar}] }
        default      { incr n(logic); set a(logic) [expr {$a(logic) + $ar}]; incr cnt([$m getName]) }
    }
}
metric instances $n(all)
metric instances_logic $n(logic)
metric instances_tap $n(tap)
metric instances_fill $n(fill)
foreach m [lsort [array names cnt]] { metric master_$m $cnt($m) }
metric core_w [format %.2f [expr {[$core dx] / double($dbu)}]]
metric core_h [format %.2f [expr {[$core dy] / double($dbu)}]]
metric core_area [format %.1f $core_area]
metric util_logic [format %.1f [expr {100.0 * $a(logic) / $core_area}]]
metric util_with_taps [format %.1f [expr {100.0 * ($a(logic) + $a(tap)) / $core_area}]]
# Two supplies: each domain's own rows (the gap rows hold none).
if {$domains} {
    lassign $domains::band bx1 by1 bx2 by2
    set band_area [expr {double($bx2 - $bx1) * ($by2 - $by1) / $dbu / $dbu}]
    set alo 0.0; set ahi 0.0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        if {[$m getType] in {CORE_SPACER CORE_WELLTAP}} continue
        set ar [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
        if {[string match lo_* [$inst getName]]} { set alo [expr {$alo + $ar}] } else { set ahi [expr {$ahi + $ar}] }
    }
    set core_rows_area [expr {double([$core dx]) * ([$core yMax] - $domains::shelf) / $dbu / $dbu}]
    metric band_area [format %.1f $band_area]
    metric util_band [format %.1f [expr {100.0 * $alo / $band_area}]]
    metric util_vpwr_rows [format %.1f [expr {100.0 * $ahi / $core_rows_area}]]
    metric gap_area [format %.1f [expr {$core_area - $band_area - $core_rows_area}]]
}

# Timing (OpenSTA, our Liberty): a virtual clock, inputs launched and outputs captured at its edges.
stage sta {
    if {[llength $flops]} {
        set_propagated_clock [all_clocks]
        set ck clk
        set ins [all_inputs -no_clocks]
    } else {
        create_clock -name vclk -period $period
        set ck vclk
        set ins [all_inputs]
    }
    set_input_delay 0 -clock $ck $ins
    set_output_delay 0 -clock $ck [all_outputs]
    set_driving_cell -lib_cell [dict get $ROLE driver] -pin X [all_inputs]
    set_load 0.005 [all_outputs]
    # Wire RC from the kit tech LEF's met2 values, on the global routes' lengths and layers.
    set_wire_rc -signal -layer met2
    set_wire_rc -clock -layer met3
    # Wire RC on the global routes' lengths and layers; the SPEF is what flow/sta_domains.tcl reads.
    estimate_parasitics -global_routing -spef_file $out/block.spef
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} > $out/timing.rpt
    report_worst_slack -max >> $out/timing.rpt
    metric clock_period $period
    metric worst_slack [format %.3f [sta::worst_slack -max]]
    metric worst_hold_slack [format %.3f [sta::worst_slack -min]]
    # Power (OpenSTA on our tt Liberty; default activities: inputs toggle 0.1 per cycle).
    report_power > $out/power.rpt
    set fh [open $out/power.rpt]; set pr [read $fh]; close $fh
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $pr -> - - - ptot]} { die "no total in $out/power.rpt" }
    metric power_mw [format %.4f [expr {$ptot * 1e3}]]
}

write_def $out/block.def
# The routed netlist for LVS: supplies as ports, physical-only cells (taps, fill) left out
# (they hold no devices but the tap's stated shorts, which the layout merges).
write_verilog -include_pwr_gnd -remove_cells [dict get $ROLE physical] $out/block.v
write_verilog -remove_cells [dict get $ROLE physical] $out/block_sta.v
write_db $out/block.odb
metric done 1
close $metrics
