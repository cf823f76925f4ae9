# Blocks routed and signed off on both row heights

Produced by `flow/report.sh build/block/ds272 build/block/ds333 build/block/dual_ds272 build/block/dual_ds333 build/block/gcd_ds272 build/block/gcd_ds333 build/kitref/ds272 build/kitref/ds333` (Makefile: `make reports/block.md`) from the summaries that
`flow/run_block.sh TEMPLATE DIR` (`DS_DESIGN=block|dual|gcd`) and `flow/kit_ref.sh` write.
Tech LEF read: the kit's `sky130_fd_sc_hd__nom.tlef`; cells: `views/lef/<T>.lef`; timing and power:
OpenSTA on our tt Liberty (`views/lib/<T>_tt_025C_1v80.lib`), wire RC of met2 (signals) and met3 (clock)
on the global routes, inputs driven by buf_1, outputs loaded with 5 fF, default activities (inputs toggle
0.1 per cycle). Sign-off runs on our cells' GDS merged into the routed DEF by Magic (`flow/merge.sh`);
LVS compares Magic's flat extraction with the routed Verilog whose cells are our schematics
(`checks/lvs_block.sh`). No kit cell is in any of our blocks. Stage times are wall-clock seconds on a
machine shared with other builds (OpenROAD one thread in `make check`, more with DS_THREADS): compare
them within a table with care.

## The test block (release 1)

`flow/design/block.v`: a 32-bit bus through 16 repeater stages with bit permutations (buf_1, inv_1, inv_2,
buf_4, inv_4), 8 tie outputs (conb_1) and two level shifters ls_conv_lh_1 fed by VDDL on a met2 stripe of its
own, both upright, two rows apart (`flow/vddl.tcl`); combinational, timed against a virtual clock. Every other cell is in ds_dual (below).

| | ds272 (2.72 um rows) | ds333 (3.33 um rows) |
|---|---|---|
| Status | PASS | PASS |
| Liberty | views/lib/ds272_tt_025C_1v80.lib | views/lib/ds333_tt_025C_1v80.lib |
| Level shifters | 2 | 2 |
| Domains | one (VPWR) | one (VPWR) |
| Instances | 964 (522 logic, 48 tap, 394 fill) | 939 (522 logic, 44 tap, 373 fill) |
| Logic cells by master | buf_1 128, buf_4 64, conb_1 8, inv_1 128, inv_2 128, inv_4 64, ls_conv_lh_1 2 | buf_1 128, buf_4 64, conb_1 8, inv_1 128, inv_2 128, inv_4 64, ls_conv_lh_1 2 |
| Flip-flops | 0 | 0 |
| Clock tree (CTS) | none (no flip-flop) | none (no flip-flop) |
| Utilization, logic cells / core (%) | 66.3 (with taps 67.9; target 65) | 67.3 (with taps 68.8; target 65) |
| Core area (um^2) | 3633.5 (60.72 x 59.84) | 4571.4 (68.64 x 66.60) |
| Detailed-route DRC violations | 0 | 0 |
| drt pin-access warnings | 0 (0 of 1036 pins without an access point) | 0 (0 of 1036 pins without an access point) |
| Wirelength (um) | 2764 | 2891 |
| Vias | 1666 | 1656 |
| Worst setup slack (ns) | 0.670 (clock 2.0 ns) | 0.976 (clock 2.0 ns) |
| Power, OpenSTA on the tt (1.80 V) Liberty for every cell, inputs toggling 0.1 per cycle (mW) | 0.4410 | 0.4580 |
| Magic drc(full) errors, merged GDS | 0 | 0 |
| KLayout kit deck errors (feol, beol, offgrid) | 0 | 0 |
| netgen LVS, extracted vs routed Verilog | match (1438 devices) | match (1438 devices) |
| Time: synth (s) | 1.3 | 1.8 |
| Time: floorplan (s) | 0.26 | 0.17 |
| Time: pdn (s) | 0.03 | 0.04 |
| Time: place (s) | 0.20 | 0.13 |
| Time: fill (s) | 0.02 | 0.01 |
| Time: groute (s) | 0.18 | 0.11 |
| Time: droute (s) | 183.11 | 57.11 |
| Time: sta (s) | 0.07 | 0.07 |
| Time: OpenROAD in all (s) | 184.8 | 58.6 |
| Time: merge (s) | 1.3 | 1.3 |
| Time: drc_magic (s) | 8.0 | 7.2 |
| Time: drc_klayout (s) | 16.3 | 16.2 |
| Time: lvs (s) | 55.7 | 48.9 |
| Time: whole flow, sign-off checks in parallel (s); ORFS: its whole flow | 243.1 | 110.6 |

## The two-supply block ds_dual

`flow/design/dual.tcl` writes it from the manifests, so that it holds every row cell of the library
(`checks/block_cells.tcl` asserts it on the routed DEF and Verilog): in the VDDL domain an 8-bit adder and one
instance of every logic cell, their outputs folded by XOR onto the crossings, each through the strongest
buffer; each crossing through a level shifter, every shifter cell in one pair; in the VPWR domain one instance
of every sequential cell (each pulsed latch with a pulse generator of its own, the clear through a reset
register taken on the falling clock edge), a 4-bit register ring of the plain flip-flop, the tie, and a clock
tree from clkbuf_1/clkbuf_4 by OpenROAD's CTS; taps and fills by the flow. `flow/domains.tcl`: the VDDL band (an
OpenROAD voltage domain over the bottom rows, fenced; its VPWR/VPB on VDDL; VDDL/VGND followpins and met4
straps, VDDL pin on met4), two gap rows, the shelf (the shifters in pairs, each pair at one x in two upright
rows with fill between, one met3 stub per pair from both VDDL pins to the band's top VDDL rail), the VPWR core rows (VPWR/VGND grid, pins on met5); VGND joined
across the gap by met2 bars. Domain STA: `flow/sta_domains.tcl` (the VDDL cells on the tt_lv Liberty,
1.20 V, `build/views/lib/<T>_tt_025C_1v20.lib`; the rest at 1.80 V) on the global-route SPEF.
Cells left out would be those the router cannot reach (`flow/platform.tcl` no_access, empty; a row of reports/unmet.md each).

| | ds272 (2.72 um rows) | ds333 (3.33 um rows) |
|---|---|---|
| Status | PASS | PASS |
| Liberty | views/lib/ds272_tt_025C_1v80.lib | views/lib/ds333_tt_025C_1v80.lib |
| Liberty of the VDDL domain's cells | build/views/lib/ds272_tt_025C_1v20.lib | build/views/lib/ds333_tt_025C_1v20.lib |
| Level shifters | 22 | 22 |
| Domains | VDDL band + VPWR core | VDDL band + VPWR core |
| Domain crossings (checks/domain_cross.tcl) | 22 crossings, all shifted | 22 crossings, all shifted |
| Cells left out (no router access, flow/platform.tcl) | none | none |
| Row cells of the library in the routed block (checks/block_cells.tcl) | 47 of 47 | 47 of 47 |
| Instances | 1006 (188 logic, 122 tap, 696 fill) | 987 (188 logic, 128 tap, 671 fill) |
| Logic cells by master | a21o_1 1, a21oi_1 6, a22oi_1 1, and2_1 5, buf_1 1, buf_4 23, clkbuf_1 1, clkbuf_4 8, conb_1 2, dfrtp_1 1, dfxtp_1 14, dfxtp_tspc_1 1, dfxtp_tspc_2 1, inv_1 2, inv_2 1, inv_4 2, ls_conv_lh_1 2, ls_conv_lvt_lh_1 2, ls_dcl_lh_1 2, ls_dcl_lvt_lh_1 2, ls_rcc_lh_1 2, ls_rcc_lvt_lh_1 2, ls_vbuf_lh_1 2, ls_vbuf_lh_2 2, ls_vbuf_lvt_lh_1 2, ls_vbuf_lvt_lh_2 2, ls_vbuf_ntv_lh_1 2, mux2_1 1, nand2_1 5, nand2_2 1, nand3_1 1, nor2_1 2, nor2_2 1, nor3_1 1, o21a_1 1, o21ai_1 4, o22ai_1 1, or2_1 1, plat_1 1, plat_2 1, pulsegen_1 2, xnor2_1 49, xor2_1 24 | a21o_1 1, a21oi_1 6, a22oi_1 1, and2_1 5, buf_1 1, buf_4 23, clkbuf_1 1, clkbuf_4 8, conb_1 2, dfrtp_1 1, dfxtp_1 14, dfxtp_tspc_1 1, dfxtp_tspc_2 1, inv_1 2, inv_2 2, inv_4 1, ls_conv_lh_1 2, ls_conv_lvt_lh_1 2, ls_dcl_lh_1 2, ls_dcl_lvt_lh_1 2, ls_rcc_lh_1 2, ls_rcc_lvt_lh_1 2, ls_vbuf_lh_1 2, ls_vbuf_lh_2 2, ls_vbuf_lvt_lh_1 2, ls_vbuf_lvt_lh_2 2, ls_vbuf_ntv_lh_1 2, mux2_1 1, nand2_1 5, nand2_2 1, nand3_1 1, nor2_1 2, nor2_2 1, nor3_1 1, o21a_1 1, o21ai_1 4, o22ai_1 1, or2_1 1, plat_1 1, plat_2 1, pulsegen_1 2, xnor2_1 49, xor2_1 24 |
| Flip-flops | 21 | 21 |
| Clock tree (CTS) | 21 sinks, 7 clock buffers (clkbuf_1, clkbuf_4) | 21 sinks, 7 clock buffers (clkbuf_1, clkbuf_4) |
| Utilization, logic cells / core (%) | 39.0 (with taps 41.3; target 65); VDDL band 34.8, VPWR rows 54.9 | 39.3 (with taps 41.7; target 65); VDDL band 35.1, VPWR rows 55.3 |
| Core area (um^2) | 6696.4 (205.16 x 32.64) | 8477.9 (212.16 x 39.96) |
| Detailed-route DRC violations | 0 | 0 |
| drt pin-access warnings | 0 (0 of 517 pins without an access point) | 0 (0 of 517 pins without an access point) |
| Wirelength (um) | 5880 | 6065 |
| Vias | 1254 | 1194 |
| Worst setup slack (ns) | 4.527 (clock 10 ns) | 4.672 (clock 10 ns) |
| Worst setup slack across both domains, VDDL cells at 1.20 V (ns) | 0.900 | 4.520 |
| Worst hold slack across both domains (ns) | 0.486 | 0.369 |
| Worst setup slack through a shifter (ns) | 0.900 | 4.520 |
| Power, OpenSTA on the tt (1.80 V) Liberty for every cell, inputs toggling 0.1 per cycle (mW) | 0.4480 | 0.4560 |
| Magic drc(full) errors, merged GDS | 0 | 0 |
| KLayout kit deck errors (feol, beol, offgrid) | 0 | 0 |
| netgen LVS, extracted vs routed Verilog | match (1752 devices) | match (1752 devices) |
| Time: synth (s) | 1.0 | 1.9 |
| Time: floorplan (s) | 0.34 | 0.37 |
| Time: pdn (s) | 0.17 | 0.20 |
| Time: place (s) | 0.13 | 0.17 |
| Time: cts (s) | 4.44 | 11.65 |
| Time: fill (s) | 0.04 | 0.05 |
| Time: groute (s) | 0.06 | 0.14 |
| Time: droute (s) | 56.33 | 93.14 |
| Time: sta (s) | 0.06 | 0.15 |
| Time: OpenROAD in all (s) | 62.5 | 107.1 |
| Time: sta_domains (s) | 1.1 | 0.9 |
| Time: merge (s) | 2.0 | 2.0 |
| Time: drc_magic (s) | 15.9 | 16.4 |
| Time: drc_klayout (s) | 31.1 | 30.9 |
| Time: lvs (s) | 83.0 | 84.1 |
| Time: whole flow, sign-off checks in parallel (s); ORFS: its whole flow | 149.6 | 196.0 |

## ORFS's gcd on our cells alone, beside the kit's platforms

`$FLOW_HOME/designs/src/gcd/gcd.v` (a design none of us wrote), mapped by Yosys onto our Liberty alone
(flip-flops onto dfxtp_1, `flow/synth.tcl`), placed, CTS'd from our clkbuf cells (flip-flops padded 2 sites
each side for the router), routed and signed off by our flow at the same utilization and clock on both row
heights. The last columns: the same gcd by ORFS's own flow on the kit's sky130hd and sky130hs platforms
(kit cells, ORFS's synthesis, resizing and repair; `flow/kit_ref.sh` at the same utilization target and
clock; ORFS's own numbers from its 6_report.json and route log: utilization is ORFS's instance utilization,
slack and power after its repair at ORFS's default corner).

| | ds272 (2.72 um rows) | ds333 (3.33 um rows) | sky130hd (kit cells, ORFS's own flow) | sky130hs (kit cells, ORFS's own flow) |
|---|---|---|---|---|
| Status | PASS | PASS | PASS | PASS |
| Liberty | views/lib/ds272_tt_025C_1v80.lib | views/lib/ds333_tt_025C_1v80.lib | - | - |
| Level shifters | 0 | 0 | - | - |
| Domains | one (VPWR) | one (VPWR) | - | - |
| Cells left out (no router access, flow/platform.tcl) | none | none | - | - |
| Instances | 1283 (245 logic, 96 tap, 942 fill) | 1281 (250 logic, 90 tap, 941 fill) | 517 | 573 |
| Logic cells by master | a21o_1 1, a21oi_1 2, a22oi_1 39, and2_1 1, clkbuf_1 1, clkbuf_4 5, dfxtp_1 35, inv_1 22, mux2_1 32, nand2_1 11, nand3_1 2, nor2_1 22, nor3_1 6, o21a_1 2, o21ai_1 23, o22ai_1 1, or2_1 10, xnor2_1 22, xor2_1 8 | a21o_1 1, a21oi_1 4, a22oi_1 38, and2_1 1, clkbuf_1 2, clkbuf_4 5, dfxtp_1 35, inv_1 23, inv_2 1, mux2_1 32, nand2_1 11, nand3_1 2, nor2_1 27, nor3_1 6, o21a_1 3, o21ai_1 22, o22ai_1 2, or2_1 7, xnor2_1 21, xor2_1 7 |  |  |
| Flip-flops | 35 | 35 | - | - |
| Clock tree (CTS) | 35 sinks, 6 clock buffers (clkbuf_1, clkbuf_4) | 35 sinks, 7 clock buffers (clkbuf_1, clkbuf_4) | - | - |
| Utilization, logic cells / core (%) | 41.8 (with taps 43.6; target 40) | 41.7 (with taps 43.3; target 40) | 72.3 | 65.7 |
| Core area (um^2) | 6794.0 (83.26 x 81.60) | 8772.0 (94.08 x 93.24) | 6060.8 | 8906.3 |
| Detailed-route DRC violations | 0 | 0 | 0 | 0 |
| drt pin-access warnings | 0 (0 of 854 pins without an access point) | 0 (0 of 866 pins without an access point) | 0 (0 of 1354 pins without an access point) | 0 (0 of 1440 pins without an access point) |
| Wirelength (um) | 6824 | 7481 | 8046 | 9468 |
| Vias | 2013 | 1951 | 2749 | 2716 |
| Worst setup slack (ns) | -3.638 (clock 2.0 ns) | -2.586 (clock 2.0 ns) | -1.374 | -0.652 |
| Power, OpenSTA on the tt (1.80 V) Liberty for every cell, inputs toggling 0.1 per cycle (mW) | 2.5600 | 3.0900 | 3.9222 | 4.9060 |
| Magic drc(full) errors, merged GDS | 0 | 0 | - | - |
| KLayout kit deck errors (feol, beol, offgrid) | 0 | 0 | - | - |
| netgen LVS, extracted vs routed Verilog | match (2332 devices) | match (2336 devices) | - | - |
| Time: synth (s) | 1.7 | 1.8 | 4.0 | 9.0 |
| Time: floorplan (s) | 0.01 | 0.01 | 4.5 | 11.2 |
| Time: pdn (s) | 0.03 | 0.03 | - | - |
| Time: place (s) | 0.21 | 0.21 | 7.1 | 16.1 |
| Time: cts (s) | 9.67 | 11.03 | 7.8 | 13.1 |
| Time: fill (s) | 0.02 | 0.04 | - | - |
| Time: groute (s) | 0.08 | 0.15 | 83.9 | 144.6 |
| Time: droute (s) | 129.31 | 78.52 | 113.4 | 79.8 |
| Time: sta (s) | 0.20 | 0.14 | - | - |
| Time: OpenROAD in all (s) | 140.8 | 91.4 | - | - |
| Time: ORFS in all (s) | - | - | 258 | 317 |
| Time: merge (s) | 2.3 | 2.7 | - | - |
| Time: drc_magic (s) | 13.7 | 13.3 | - | - |
| Time: drc_klayout (s) | 33.8 | 32.9 | - | - |
| Time: lvs (s) | 109.7 | 111.8 | - | - |
| Time: whole flow, sign-off checks in parallel (s); ORFS: its whole flow | 254.5 | 207.7 | 258 | 317 |
