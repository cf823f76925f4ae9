# drawshift cells vs sky130_fd_sc_hd (post-extraction, ngspice)

Produced by `tclsh bench/vs_kit.tcl buf_1 buf_4 inv_1 inv_2 inv_4 ls_conv_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2 > reports/vs_kit.md` (bench: bench/vs_kit.tcl; work files under build/vs_kit/). Do not edit by hand.

## Bench
- Ours: `build/<T>/ext/<prefix><cell>_pex.spice` (Magic, C-only parasitics). Kit: the same cell extracted from the kit GDS at run time by `bench/extract_kit_cell.sh` the same way (C-only).
- One ngspice session (ngspice -b, ngspice-45) per cell and corner holds every DUT of the row: ours in each template, the kit cell, and the what-if. All DUTs are driven by one shared source and measured by the same .meas lines.
- Models: the kit's combined `sky130.lib.spice`, section tt or ss, trimmed at run time to the devices used (nfet_01v8, pfet_01v8, pfet_01v8_hvt), written under the work folder. Options: gear, gmin 1e-15, abstol 1e-15, reltol 1e-4, time step <= 2 ps.
- Corners: tt = 1.80 V, 25 C, section tt; ss = 1.60 V, 100 C, section ss. Level shifters: input and VDDL (kit: LOWLVPWR) at the nominal VDDL the cell description states (`tclsh tcl/cells.tcl get <cell> vddl nominal`), VPWR at the corner's VDD; the energy adds the VDDL charge x VDDL and the leakage totals add the VDDL current.
- Input: ideal linear ramp from the shared source, 10-90 % in 50 ps (0-100 % in 62.5 ps), rising at 1 ns and falling at 3 ns of a 4 ns cycle; level shifters: 2 ns and 6 ns of a 8 ns cycle (with a 4 ns cycle the falling output of the hvt what-if of ls_conv_lh_1 at ss had not reached 10 % of VPWR when the cycle ended; its tpHL is in the ss table; the longer cycle applies to every DUT of a level shifter). A 0 V source per DUT senses the input charge.
- Load: 4 real kit inv_1 gates (extracted) on a separate supply, behind a 0 V sense source. "Load C" is the charge they draw per output edge / VDD (mean of both edges); it is the same load for every DUT.
- Delays tpLH / tpHL: 50 % of the input to 50 % of the output (LH = output rising). Slews: 10-90 % of VDD on the output.
- Cin: charge drawn by the input pin over each half cycle (edge plus settling, Miller included, output loaded) / input swing, mean of rise and fall.
- Energy per cycle: charge delivered by the DUT's VPWR and VPB sources over the whole cycle (one rising and one falling input edge, starting and ending settled) times VDD, plus for level shifters the VDDL charge times VDDL; nothing is subtracted (it includes charging the load gates, short-circuit current and leakage over the cycle); the energy the input source delivers is not counted.
- Leakage: DC operating point with the input held low (A=0) and high (A=1); current from VPWR alone and from VPWR plus VPB (the input pin's gate current is not included). Before every number is taken, the output must be settled at the right full-swing level (>= 90 % / <= 10 % of VDD) as the Verilog model (cells/<cell>/model.v, Icarus) says; a missing measurement stops the bench.
- Device types: our PMOS is sky130_fd_pr__pfet_01v8; the kit's hd cells use sky130_fd_pr__pfet_01v8_hvt. The row "<T> hvt what-if" is our extracted netlist with every pfet_01v8 swapped for pfet_01v8_hvt, to separate the device choice from the layout; it is not a cell we build.
- Sanity (stops the bench): every number finite and > 0, the load 4..20 fF, delays and slews below a quarter of the cycle, and ours / kit within 0.2x..5x for delay, slew, Cin and energy. The same bounds hold for every cell, the level shifter against the kit's double-height buffered lsbuf included (its ratios all fall inside).
- Ratios in parentheses are ours / kit of the same corner.

Area (LEF SIZE; kit from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`):

| cell | ds272 W x H, um2 | ds333 W x H, um2 | kit W x H, um2 |
|---|---|---|---|
| buf_1 | 2.760 x 2.720 = 7.507 (2.00x) | 2.880 x 3.330 = 9.590 (2.55x) | 1.380 x 2.720 = 3.754 |
| buf_4 | 4.140 x 2.720 = 11.261 (1.50x) | 4.320 x 3.330 = 14.386 (1.92x) | 2.760 x 2.720 = 7.507 |
| inv_1 | 1.380 x 2.720 = 3.754 (1.00x) | 1.440 x 3.330 = 4.795 (1.28x) | 1.380 x 2.720 = 3.754 |
| inv_2 | 1.840 x 2.720 = 5.005 (1.33x) | 1.920 x 3.330 = 6.394 (1.70x) | 1.380 x 2.720 = 3.754 |
| inv_4 | 2.760 x 2.720 = 7.507 (1.20x) | 2.880 x 3.330 = 9.590 (1.53x) | 2.300 x 2.720 = 6.256 |
| ls_conv_lh_1 | 10.120 x 2.720 = 27.526 (0.79x) | 10.560 x 3.330 = 35.165 (1.00x) | 6.440 x 5.440 = 35.034 |
| ls_vbuf_lh_1 | 9.200 x 2.720 = 25.024 (0.71x) | 9.600 x 3.330 = 31.968 (0.91x) | 6.440 x 5.440 = 35.034 |
| ls_vbuf_lh_2 | 9.200 x 2.720 = 25.024 (0.71x) | 9.600 x 3.330 = 31.968 (0.91x) | 6.440 x 5.440 = 35.034 |

## tt: 1.80 V, 25 C, models section tt

| cell | DUT | Cin fF | Load C fF | tpLH ps | tpHL ps | rise ps | fall ps | energy/cycle fJ |
|---|---|---|---|---|---|---|---|---|
| buf_1 | ds272 | 1.932 (0.86x) | 9.69 | 109.3 (0.74x) | 103.4 (0.88x) | 140.3 (0.65x) | 78.4 (0.78x) | 50.57 (1.02x) |
| buf_1 | ds272 hvt what-if | 1.890 (0.85x) | 9.69 | 133.0 (0.90x) | 120.6 (1.03x) | 176.7 (0.82x) | 81.5 (0.81x) | 50.39 (1.02x) |
| buf_1 | ds333 | 2.101 (0.94x) | 9.69 | 111.7 (0.76x) | 106.4 (0.91x) | 141.5 (0.66x) | 79.8 (0.79x) | 51.54 (1.04x) |
| buf_1 | ds333 hvt what-if | 2.059 (0.92x) | 9.69 | 135.6 (0.92x) | 124.5 (1.06x) | 178.1 (0.82x) | 83.1 (0.82x) | 51.37 (1.04x) |
| buf_1 | **kit** sky130_fd_sc_hd__buf_1 | 2.234 | 9.69 | 147.8 | 117.0 | 215.9 | 100.8 | 49.39 |
| buf_4 | ds272 | 2.624 (1.02x) | 9.69 | 90.0 (0.90x) | 114.2 (0.81x) | 56.7 (0.86x) | 44.0 (0.87x) | 85.41 (1.01x) |
| buf_4 | ds272 hvt what-if | 2.538 (0.98x) | 9.69 | 98.9 (0.99x) | 139.9 (0.99x) | 65.8 (1.00x) | 50.1 (0.99x) | 84.37 (1.00x) |
| buf_4 | ds333 | 2.793 (1.08x) | 9.69 | 92.3 (0.93x) | 117.4 (0.83x) | 57.8 (0.88x) | 45.3 (0.90x) | 87.53 (1.03x) |
| buf_4 | ds333 hvt what-if | 2.707 (1.05x) | 9.69 | 101.6 (1.02x) | 143.9 (1.02x) | 66.9 (1.02x) | 51.8 (1.03x) | 86.46 (1.02x) |
| buf_4 | **kit** sky130_fd_sc_hd__buf_4 | 2.580 | 9.69 | 99.6 | 141.1 | 65.9 | 50.4 | 84.72 |
| inv_1 | ds272 | 2.604 (1.07x) | 9.69 | 77.4 (0.76x) | 47.8 (1.00x) | 138.6 (0.79x) | 68.6 (1.00x) | 37.95 (1.00x) |
| inv_1 | ds272 hvt what-if | 2.517 (1.04x) | 9.69 | 102.5 (1.00x) | 47.8 (1.00x) | 175.1 (1.00x) | 68.8 (1.00x) | 38.01 (1.00x) |
| inv_1 | ds333 | 2.770 (1.14x) | 9.69 | 78.1 (0.77x) | 48.3 (1.01x) | 139.6 (0.80x) | 69.2 (1.01x) | 38.31 (1.01x) |
| inv_1 | ds333 hvt what-if | 2.684 (1.11x) | 9.69 | 103.5 (1.01x) | 48.3 (1.01x) | 176.5 (1.01x) | 69.4 (1.01x) | 38.37 (1.01x) |
| inv_1 | **kit** sky130_fd_sc_hd__inv_1 | 2.423 | 9.69 | 102.1 | 47.6 | 174.8 | 68.7 | 37.89 |
| inv_2 | ds272 | 4.975 (1.06x) | 9.68 | 48.3 (0.77x) | 33.4 (1.00x) | 77.3 (0.82x) | 36.0 (0.99x) | 40.60 (0.99x) |
| inv_2 | ds272 hvt what-if | 4.803 (1.02x) | 9.68 | 62.9 (1.00x) | 33.4 (1.00x) | 94.4 (1.00x) | 36.2 (1.00x) | 40.81 (1.00x) |
| inv_2 | ds333 | 5.207 (1.11x) | 9.68 | 48.8 (0.77x) | 33.7 (1.01x) | 77.8 (0.82x) | 36.3 (1.00x) | 41.04 (1.00x) |
| inv_2 | ds333 hvt what-if | 5.035 (1.07x) | 9.68 | 63.6 (1.01x) | 33.7 (1.01x) | 95.2 (1.00x) | 36.4 (1.00x) | 41.26 (1.01x) |
| inv_2 | **kit** sky130_fd_sc_hd__inv_2 | 4.701 | 9.68 | 63.0 | 33.4 | 94.7 | 36.3 | 40.91 |
| inv_4 | ds272 | 9.720 (1.01x) | 9.67 | 35.8 (0.77x) | 26.2 (0.98x) | 50.2 (0.85x) | 24.1 (0.98x) | 48.34 (0.97x) |
| inv_4 | ds272 hvt what-if | 9.374 (0.98x) | 9.67 | 45.6 (0.98x) | 26.3 (0.98x) | 58.4 (0.99x) | 24.2 (0.99x) | 48.75 (0.98x) |
| inv_4 | ds333 | 10.109 (1.05x) | 9.67 | 36.2 (0.78x) | 26.5 (0.99x) | 50.6 (0.86x) | 24.3 (1.00x) | 49.13 (0.99x) |
| inv_4 | ds333 hvt what-if | 9.763 (1.02x) | 9.67 | 46.1 (1.00x) | 26.7 (1.00x) | 59.1 (1.00x) | 24.4 (1.00x) | 49.55 (1.00x) |
| inv_4 | **kit** sky130_fd_sc_hd__inv_4 | 9.598 | 9.67 | 46.3 | 26.8 | 59.1 | 24.4 | 49.69 |
| ls_conv_lh_1 | ds272 | 3.546 (0.54x) | 9.69 | 225.8 (0.76x) | 707.0 (1.44x) | 188.7 (0.86x) | 144.8 (1.78x) | 114.44 (0.76x) |
| ls_conv_lh_1 | ds272 hvt what-if | 3.521 (0.53x) | 9.69 | 244.1 (0.82x) | 946.2 (1.92x) | 210.1 (0.96x) | 159.9 (1.96x) | 110.69 (0.73x) |
| ls_conv_lh_1 | ds333 | 3.720 (0.56x) | 9.69 | 230.4 (0.78x) | 721.7 (1.47x) | 190.2 (0.87x) | 148.2 (1.82x) | 115.87 (0.77x) |
| ls_conv_lh_1 | ds333 hvt what-if | 3.695 (0.56x) | 9.69 | 249.1 (0.84x) | 966.5 (1.97x) | 211.5 (0.97x) | 164.0 (2.01x) | 112.04 (0.74x) |
| ls_conv_lh_1 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 6.608 | 9.69 | 296.3 | 491.8 | 218.7 | 81.5 | 150.89 |
| ls_vbuf_lh_1 | ds272 | 24.074 (3.64x) | 9.69 | 247.9 (0.84x) | 375.0 (0.76x) | 147.6 (0.67x) | 134.8 (1.65x) | 147.75 (0.98x) |
| ls_vbuf_lh_1 | ds272 hvt what-if | 16.429 (2.49x) | 9.69 | 277.4 (0.94x) | 445.4 (0.91x) | 181.2 (0.83x) | 148.1 (1.82x) | 112.17 (0.74x) |
| ls_vbuf_lh_1 | ds333 | 24.803 (3.75x) | 9.69 | 252.8 (0.85x) | 382.7 (0.78x) | 148.8 (0.68x) | 137.4 (1.69x) | 151.15 (1.00x) |
| ls_vbuf_lh_1 | ds333 hvt what-if | 17.023 (2.58x) | 9.69 | 282.7 (0.95x) | 454.2 (0.92x) | 182.6 (0.84x) | 151.1 (1.86x) | 114.91 (0.76x) |
| ls_vbuf_lh_1 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 6.608 | 9.69 | 296.3 | 491.8 | 218.7 | 81.5 | 150.89 |
| ls_vbuf_lh_2 | ds272 | 24.150 (3.65x) | 9.69 | 247.7 (0.84x) | 421.5 (0.86x) | 98.3 (0.45x) | 116.9 (1.43x) | 160.39 (1.06x) |
| ls_vbuf_lh_2 | ds272 hvt what-if | 16.475 (2.49x) | 9.69 | 268.0 (0.90x) | 509.2 (1.04x) | 111.0 (0.51x) | 137.3 (1.68x) | 123.14 (0.82x) |
| ls_vbuf_lh_2 | ds333 | 24.895 (3.77x) | 9.69 | 253.3 (0.85x) | 431.2 (0.88x) | 99.7 (0.46x) | 119.7 (1.47x) | 164.10 (1.09x) |
| ls_vbuf_lh_2 | ds333 hvt what-if | 17.087 (2.59x) | 9.69 | 274.1 (0.92x) | 520.6 (1.06x) | 112.4 (0.51x) | 140.8 (1.73x) | 126.15 (0.84x) |
| ls_vbuf_lh_2 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 6.608 | 9.69 | 296.3 | 491.8 | 218.7 | 81.5 | 150.89 |

Static leakage, tt, pA (ratio to the kit cell in the same state). VPWR: current from VPWR only; +VPB: VPWR plus VPB (the PMOS drain junctions), the whole supply current:

| cell | DUT | A=0 VPWR | A=0 VPWR+VPB | A=1 VPWR | A=1 VPWR+VPB |
|---|---|---|---|---|---|
| buf_1 | ds272 | 278.908 (3820.08x) | 280.262 (182.99x) | 106.954 (1464.90x) | 108.200 (70.65x) |
| buf_1 | ds272 hvt what-if | 0.037 (0.51x) | 1.539 (1.00x) | 0.122 (1.67x) | 1.552 (1.01x) |
| buf_1 | ds333 | 278.908 (3820.08x) | 280.262 (182.99x) | 106.954 (1464.90x) | 108.200 (70.65x) |
| buf_1 | ds333 hvt what-if | 0.037 (0.51x) | 1.539 (1.00x) | 0.122 (1.67x) | 1.552 (1.01x) |
| buf_1 | **kit** | 0.073 | 1.532 | 0.073 | 1.532 |
| buf_4 | ds272 | 1115.619 (8331.85x) | 1121.030 (182.65x) | 279.337 (600.23x) | 280.690 (142.70x) |
| buf_4 | ds272 hvt what-if | 0.134 (1.00x) | 6.138 (1.00x) | 0.466 (1.00x) | 1.967 (1.00x) |
| buf_4 | ds333 | 1115.619 (8331.85x) | 1121.030 (182.65x) | 279.337 (600.23x) | 280.690 (142.70x) |
| buf_4 | ds333 hvt what-if | 0.134 (1.00x) | 6.138 (1.00x) | 0.466 (1.00x) | 1.967 (1.00x) |
| buf_4 | **kit** | 0.134 | 6.138 | 0.465 | 1.967 |
| inv_1 | ds272 | 0.116 (1.00x) | 0.116 (1.00x) | 278.876 (61009.85x) | 280.229 (186.06x) |
| inv_1 | ds272 hvt what-if | 0.116 (1.00x) | 0.116 (1.00x) | 0.005 (1.00x) | 1.506 (1.00x) |
| inv_1 | ds333 | 0.116 (1.00x) | 0.116 (1.00x) | 278.876 (61009.85x) | 280.229 (186.06x) |
| inv_1 | ds333 hvt what-if | 0.116 (1.00x) | 0.116 (1.00x) | 0.005 (1.00x) | 1.506 (1.00x) |
| inv_1 | **kit** | 0.116 | 0.116 | 0.005 | 1.506 |
| inv_2 | ds272 | 0.230 (1.00x) | 0.230 (1.00x) | 557.752 (61009.84x) | 560.457 (186.13x) |
| inv_2 | ds272 hvt what-if | 0.230 (1.00x) | 0.230 (1.00x) | 0.009 (1.00x) | 3.011 (1.00x) |
| inv_2 | ds333 | 0.231 (1.00x) | 0.231 (1.00x) | 557.752 (61009.84x) | 560.457 (186.13x) |
| inv_2 | ds333 hvt what-if | 0.231 (1.00x) | 0.230 (1.00x) | 0.009 (1.00x) | 3.011 (1.00x) |
| inv_2 | **kit** | 0.230 | 0.230 | 0.009 | 3.011 |
| inv_4 | ds272 | 0.461 (1.00x) | 0.461 (1.00x) | 1115.503 (61004.05x) | 1120.914 (186.13x) |
| inv_4 | ds272 hvt what-if | 0.461 (1.00x) | 0.461 (1.00x) | 0.018 (1.00x) | 6.022 (1.00x) |
| inv_4 | ds333 | 0.461 (1.00x) | 0.461 (1.00x) | 1115.503 (61004.05x) | 1120.914 (186.13x) |
| inv_4 | ds333 hvt what-if | 0.461 (1.00x) | 0.461 (1.00x) | 0.018 (1.00x) | 6.022 (1.00x) |
| inv_4 | **kit** | 0.461 | 0.461 | 0.018 | 6.022 |
| ls_conv_lh_1 | ds272 | 283.009 (481.81x) | 283.074 (80.36x) | 2.896 (4.93x) | 9.172 (2.61x) |
| ls_conv_lh_1 | ds272 hvt what-if | 3.873 (6.59x) | 3.938 (1.12x) | 2.483 (4.23x) | 2.493 (0.71x) |
| ls_conv_lh_1 | ds333 | 283.009 (481.81x) | 283.074 (80.36x) | 2.896 (4.93x) | 9.173 (2.61x) |
| ls_conv_lh_1 | ds333 hvt what-if | 3.873 (6.59x) | 3.938 (1.12x) | 2.483 (4.23x) | 2.493 (0.71x) |
| ls_conv_lh_1 | **kit** | 0.587 | 3.523 | 0.587 | 3.514 |
| ls_vbuf_lh_1 | ds272 | 870.289 (1481.63x) | 874.307 (248.20x) | 3.214 (5.47x) | 3.230 (0.92x) |
| ls_vbuf_lh_1 | ds272 hvt what-if | 2.550 (4.34x) | 5.116 (1.45x) | 0.218 (0.37x) | 0.247 (0.07x) |
| ls_vbuf_lh_1 | ds333 | 870.300 (1481.65x) | 874.318 (248.20x) | 3.214 (5.47x) | 3.230 (0.92x) |
| ls_vbuf_lh_1 | ds333 hvt what-if | 2.551 (4.34x) | 5.117 (1.45x) | 0.218 (0.37x) | 0.247 (0.07x) |
| ls_vbuf_lh_1 | **kit** | 0.587 | 3.523 | 0.587 | 3.514 |
| ls_vbuf_lh_2 | ds272 | 1149.165 (1956.40x) | 1154.535 (327.75x) | 3.329 (5.67x) | 3.345 (0.95x) |
| ls_vbuf_lh_2 | ds272 hvt what-if | 2.554 (4.35x) | 6.621 (1.88x) | 0.333 (0.57x) | 0.361 (0.10x) |
| ls_vbuf_lh_2 | ds333 | 1149.176 (1956.42x) | 1154.546 (327.75x) | 3.329 (5.67x) | 3.345 (0.95x) |
| ls_vbuf_lh_2 | ds333 hvt what-if | 2.555 (4.35x) | 6.622 (1.88x) | 0.333 (0.57x) | 0.361 (0.10x) |
| ls_vbuf_lh_2 | **kit** | 0.587 | 3.523 | 0.587 | 3.514 |

VDDL current of the level shifters, tt, pA (included in the VPWR+VPB totals above):

| cell | DUT | A=0 VDDL | A=1 VDDL |
|---|---|---|---|
| ls_conv_lh_1 | ds272 | 0.065 (3.58x) | 6.277 (663.19x) |
| ls_conv_lh_1 | ds272 hvt what-if | 0.065 (3.58x) | 0.011 (1.12x) |
| ls_conv_lh_1 | ds333 | 0.065 (3.58x) | 6.277 (663.19x) |
| ls_conv_lh_1 | ds333 hvt what-if | 0.065 (3.58x) | 0.011 (1.13x) |
| ls_conv_lh_1 | **kit** | 0.018 | 0.009 |
| ls_vbuf_lh_1 | ds272 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | ds272 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | ds333 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | ds333 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | **kit** | 0.018 | 0.009 |
| ls_vbuf_lh_2 | ds272 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | ds272 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | ds333 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | ds333 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | **kit** | 0.018 | 0.009 |

## ss: 1.60 V, 100 C, models section ss

| cell | DUT | Cin fF | Load C fF | tpLH ps | tpHL ps | rise ps | fall ps | energy/cycle fJ |
|---|---|---|---|---|---|---|---|---|
| buf_1 | ds272 | 1.901 (0.87x) | 9.49 | 149.5 (0.73x) | 145.7 (0.85x) | 183.1 (0.61x) | 119.0 (0.76x) | 40.00 (1.02x) |
| buf_1 | ds272 hvt what-if | 1.847 (0.84x) | 9.49 | 188.9 (0.92x) | 176.6 (1.03x) | 242.9 (0.81x) | 124.8 (0.79x) | 39.78 (1.02x) |
| buf_1 | ds333 | 2.069 (0.95x) | 9.49 | 153.3 (0.75x) | 150.2 (0.88x) | 184.8 (0.62x) | 121.0 (0.77x) | 40.79 (1.05x) |
| buf_1 | ds333 hvt what-if | 2.015 (0.92x) | 9.49 | 193.3 (0.95x) | 182.8 (1.07x) | 245.0 (0.82x) | 127.1 (0.81x) | 40.58 (1.04x) |
| buf_1 | **kit** sky130_fd_sc_hd__buf_1 | 2.188 | 9.49 | 204.3 | 170.7 | 299.5 | 157.2 | 39.03 |
| buf_4 | ds272 | 2.585 (1.02x) | 9.49 | 126.9 (0.87x) | 155.5 (0.77x) | 79.3 (0.83x) | 61.5 (0.87x) | 67.81 (1.01x) |
| buf_4 | ds272 hvt what-if | 2.487 (0.98x) | 9.49 | 144.9 (0.99x) | 199.2 (0.99x) | 95.0 (1.00x) | 70.8 (1.00x) | 66.82 (1.00x) |
| buf_4 | ds333 | 2.753 (1.09x) | 9.49 | 130.4 (0.89x) | 160.0 (0.80x) | 81.0 (0.85x) | 63.4 (0.89x) | 69.52 (1.04x) |
| buf_4 | ds333 hvt what-if | 2.656 (1.05x) | 9.49 | 149.1 (1.02x) | 205.3 (1.02x) | 96.8 (1.02x) | 73.2 (1.03x) | 68.52 (1.02x) |
| buf_4 | **kit** sky130_fd_sc_hd__buf_4 | 2.529 | 9.49 | 145.9 | 201.0 | 95.0 | 71.0 | 67.06 |
| inv_1 | ds272 | 2.564 (1.08x) | 9.48 | 93.1 (0.71x) | 67.0 (1.01x) | 179.1 (0.75x) | 104.4 (1.00x) | 29.90 (1.00x) |
| inv_1 | ds272 hvt what-if | 2.466 (1.04x) | 9.48 | 132.6 (1.00x) | 66.8 (1.00x) | 239.4 (1.00x) | 104.7 (1.00x) | 29.90 (1.00x) |
| inv_1 | ds333 | 2.730 (1.15x) | 9.48 | 94.1 (0.71x) | 67.7 (1.02x) | 180.5 (0.76x) | 105.3 (1.01x) | 30.20 (1.01x) |
| inv_1 | ds333 hvt what-if | 2.633 (1.11x) | 9.48 | 134.1 (1.02x) | 67.5 (1.02x) | 241.3 (1.01x) | 105.6 (1.01x) | 30.21 (1.01x) |
| inv_1 | **kit** sky130_fd_sc_hd__inv_1 | 2.372 | 9.48 | 132.0 | 66.5 | 238.9 | 104.4 | 29.79 |
| inv_2 | ds272 | 4.893 (1.06x) | 9.48 | 58.0 (0.71x) | 45.1 (1.00x) | 99.3 (0.76x) | 50.9 (0.99x) | 32.27 (0.99x) |
| inv_2 | ds272 hvt what-if | 4.700 (1.02x) | 9.48 | 81.2 (1.00x) | 45.1 (1.00x) | 130.3 (1.00x) | 51.2 (1.00x) | 32.41 (1.00x) |
| inv_2 | ds333 | 5.125 (1.11x) | 9.48 | 58.6 (0.72x) | 45.6 (1.01x) | 100.1 (0.77x) | 51.5 (1.00x) | 32.64 (1.01x) |
| inv_2 | ds333 hvt what-if | 4.932 (1.07x) | 9.48 | 82.1 (1.01x) | 45.6 (1.01x) | 131.4 (1.01x) | 51.8 (1.01x) | 32.79 (1.01x) |
| inv_2 | **kit** sky130_fd_sc_hd__inv_2 | 4.598 | 9.48 | 81.2 | 45.1 | 130.6 | 51.4 | 32.45 |
| inv_4 | ds272 | 9.560 (1.02x) | 9.48 | 42.6 (0.72x) | 35.3 (0.98x) | 62.0 (0.77x) | 31.4 (0.98x) | 39.02 (0.97x) |
| inv_4 | ds272 hvt what-if | 9.172 (0.98x) | 9.48 | 58.3 (0.98x) | 35.4 (0.99x) | 79.7 (0.99x) | 31.6 (0.99x) | 39.42 (0.98x) |
| inv_4 | ds333 | 9.948 (1.06x) | 9.48 | 43.2 (0.73x) | 35.7 (0.99x) | 62.7 (0.78x) | 31.8 (1.00x) | 39.69 (0.99x) |
| inv_4 | ds333 hvt what-if | 9.560 (1.02x) | 9.48 | 59.1 (1.00x) | 35.8 (1.00x) | 80.7 (1.00x) | 32.0 (1.00x) | 40.10 (1.00x) |
| inv_4 | **kit** sky130_fd_sc_hd__inv_4 | 9.394 | 9.48 | 59.3 | 35.9 | 80.7 | 31.9 | 40.16 |
| ls_conv_lh_1 | ds272 | 3.496 (0.54x) | 9.49 | 262.2 (0.61x) | 903.3 (1.68x) | 235.2 (0.77x) | 215.6 (1.75x) | 89.53 (0.75x) |
| ls_conv_lh_1 | ds272 hvt what-if | 3.460 (0.54x) | 9.49 | 297.4 (0.69x) | 1335.2 (2.48x) | 283.8 (0.93x) | 253.4 (2.05x) | 85.38 (0.71x) |
| ls_conv_lh_1 | ds333 | 3.669 (0.57x) | 9.49 | 267.8 (0.62x) | 923.0 (1.72x) | 236.9 (0.78x) | 220.6 (1.79x) | 90.66 (0.76x) |
| ls_conv_lh_1 | ds333 hvt what-if | 3.633 (0.56x) | 9.49 | 303.4 (0.71x) | 1365.5 (2.54x) | 285.3 (0.94x) | 260.0 (2.10x) | 86.35 (0.72x) |
| ls_conv_lh_1 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 6.449 | 9.49 | 428.5 | 537.8 | 303.6 | 123.5 | 119.44 |
| ls_vbuf_lh_1 | ds272 | 19.958 (3.09x) | 9.49 | 327.0 (0.76x) | 548.0 (1.02x) | 193.7 (0.64x) | 202.0 (1.64x) | 108.07 (0.90x) |
| ls_vbuf_lh_1 | ds272 hvt what-if | 16.409 (2.54x) | 9.49 | 379.1 (0.88x) | 733.9 (1.36x) | 249.6 (0.82x) | 236.7 (1.92x) | 91.74 (0.77x) |
| ls_vbuf_lh_1 | ds333 | 20.600 (3.19x) | 9.49 | 333.6 (0.78x) | 559.3 (1.04x) | 195.4 (0.64x) | 206.0 (1.67x) | 110.60 (0.93x) |
| ls_vbuf_lh_1 | ds333 hvt what-if | 16.983 (2.63x) | 9.49 | 386.6 (0.90x) | 748.5 (1.39x) | 251.6 (0.83x) | 241.7 (1.96x) | 93.93 (0.79x) |
| ls_vbuf_lh_1 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 6.449 | 9.49 | 428.5 | 537.8 | 303.6 | 123.5 | 119.44 |
| ls_vbuf_lh_2 | ds272 | 19.798 (3.07x) | 9.49 | 327.8 (0.76x) | 619.5 (1.15x) | 131.2 (0.43x) | 171.6 (1.39x) | 116.70 (0.98x) |
| ls_vbuf_lh_2 | ds272 hvt what-if | 16.282 (2.52x) | 9.49 | 367.0 (0.86x) | 850.2 (1.58x) | 154.4 (0.51x) | 221.1 (1.79x) | 99.30 (0.83x) |
| ls_vbuf_lh_2 | ds333 | 20.437 (3.17x) | 9.49 | 335.4 (0.78x) | 633.9 (1.18x) | 133.0 (0.44x) | 175.9 (1.42x) | 119.41 (1.00x) |
| ls_vbuf_lh_2 | ds333 hvt what-if | 16.851 (2.61x) | 9.49 | 375.6 (0.88x) | 869.7 (1.62x) | 156.3 (0.51x) | 227.2 (1.84x) | 101.61 (0.85x) |
| ls_vbuf_lh_2 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 6.449 | 9.49 | 428.5 | 537.8 | 303.6 | 123.5 | 119.44 |

Static leakage, ss, pA (ratio to the kit cell in the same state). VPWR: current from VPWR only; +VPB: VPWR plus VPB (the PMOS drain junctions), the whole supply current:

| cell | DUT | A=0 VPWR | A=0 VPWR+VPB | A=1 VPWR | A=1 VPWR+VPB |
|---|---|---|---|---|---|
| buf_1 | ds272 | 1763.588 (705.59x) | 1765.368 (414.61x) | 885.292 (354.19x) | 886.794 (208.27x) |
| buf_1 | ds272 hvt what-if | 1.528 (0.61x) | 3.509 (0.82x) | 4.560 (1.82x) | 6.233 (1.46x) |
| buf_1 | ds333 | 1763.613 (705.60x) | 1765.414 (414.62x) | 885.324 (354.21x) | 886.847 (208.28x) |
| buf_1 | ds333 hvt what-if | 1.554 (0.62x) | 3.557 (0.84x) | 4.593 (1.84x) | 6.288 (1.48x) |
| buf_1 | **kit** | 2.499 | 4.258 | 2.499 | 4.258 |
| buf_4 | ds272 | 7054.134 (1209.84x) | 7056.246 (878.32x) | 1775.796 (131.79x) | 1777.576 (115.35x) |
| buf_4 | ds272 hvt what-if | 5.896 (1.01x) | 8.278 (1.03x) | 13.736 (1.02x) | 15.717 (1.02x) |
| buf_4 | ds333 | 7054.167 (1209.85x) | 7056.360 (878.34x) | 1775.927 (131.80x) | 1777.728 (115.36x) |
| buf_4 | ds333 hvt what-if | 5.929 (1.02x) | 8.401 (1.05x) | 13.867 (1.03x) | 15.870 (1.03x) |
| buf_4 | **kit** | 5.831 | 8.034 | 13.474 | 15.410 |
| inv_1 | ds272 | 4.162 (1.02x) | 4.162 (1.02x) | 1762.493 (4065.17x) | 1764.273 (744.63x) |
| inv_1 | ds272 hvt what-if | 4.162 (1.02x) | 4.162 (1.02x) | 0.434 (1.00x) | 2.414 (1.02x) |
| inv_1 | ds333 | 4.195 (1.02x) | 4.195 (1.02x) | 1762.493 (4065.17x) | 1764.294 (744.64x) |
| inv_1 | ds333 hvt what-if | 4.195 (1.02x) | 4.195 (1.02x) | 0.434 (1.00x) | 2.437 (1.03x) |
| inv_1 | **kit** | 4.096 | 4.096 | 0.434 | 2.369 |
| inv_2 | ds272 | 6.651 (1.02x) | 6.651 (1.02x) | 3524.985 (4065.17x) | 3526.041 (1791.09x) |
| inv_2 | ds272 hvt what-if | 6.651 (1.02x) | 6.651 (1.02x) | 0.867 (1.00x) | 2.058 (1.05x) |
| inv_2 | ds333 | 6.717 (1.03x) | 6.717 (1.03x) | 3524.985 (4065.17x) | 3526.082 (1791.11x) |
| inv_2 | ds333 hvt what-if | 6.717 (1.03x) | 6.717 (1.03x) | 0.867 (1.00x) | 2.103 (1.07x) |
| inv_2 | **kit** | 6.520 | 6.520 | 0.867 | 1.969 |
| inv_4 | ds272 | 13.303 (1.02x) | 13.303 (1.02x) | 7049.970 (4065.16x) | 7052.082 (1791.03x) |
| inv_4 | ds272 hvt what-if | 13.303 (1.02x) | 13.303 (1.02x) | 1.734 (1.00x) | 4.116 (1.05x) |
| inv_4 | ds333 | 13.433 (1.03x) | 13.434 (1.03x) | 7049.970 (4065.16x) | 7052.163 (1791.05x) |
| inv_4 | ds333 hvt what-if | 13.434 (1.03x) | 13.434 (1.03x) | 1.734 (1.00x) | 4.206 (1.07x) |
| inv_4 | **kit** | 13.041 | 13.041 | 1.734 | 3.937 |
| ls_conv_lh_1 | ds272 | 1804.392 (99.81x) | 1807.647 (79.67x) | 44.279 (2.44x) | 139.562 (5.87x) |
| ls_conv_lh_1 | ds272 hvt what-if | 8.318 (0.46x) | 11.573 (0.51x) | 10.066 (0.55x) | 11.219 (0.47x) |
| ls_conv_lh_1 | ds333 | 1804.485 (99.82x) | 1807.772 (79.68x) | 44.384 (2.45x) | 139.688 (5.87x) |
| ls_conv_lh_1 | ds333 hvt what-if | 8.396 (0.46x) | 11.683 (0.51x) | 10.154 (0.56x) | 11.330 (0.48x) |
| ls_conv_lh_1 | **kit** | 18.078 | 22.689 | 18.143 | 23.788 |
| ls_vbuf_lh_1 | ds272 | 5658.186 (312.99x) | 5663.642 (249.62x) | 62.734 (3.46x) | 64.444 (2.71x) |
| ls_vbuf_lh_1 | ds272 hvt what-if | 183.957 (10.18x) | 190.583 (8.40x) | 8.025 (0.44x) | 11.052 (0.46x) |
| ls_vbuf_lh_1 | ds333 | 5664.129 (313.32x) | 5669.650 (249.89x) | 62.832 (3.46x) | 64.605 (2.72x) |
| ls_vbuf_lh_1 | ds333 hvt what-if | 186.874 (10.34x) | 193.589 (8.53x) | 8.095 (0.45x) | 11.217 (0.47x) |
| ls_vbuf_lh_1 | **kit** | 18.078 | 22.689 | 18.143 | 23.788 |
| ls_vbuf_lh_2 | ds272 | 7420.681 (410.48x) | 7425.413 (327.27x) | 65.223 (3.59x) | 66.934 (2.81x) |
| ls_vbuf_lh_2 | ds272 hvt what-if | 184.390 (10.20x) | 190.227 (8.38x) | 10.514 (0.58x) | 13.542 (0.57x) |
| ls_vbuf_lh_2 | ds333 | 7426.624 (410.81x) | 7431.441 (327.54x) | 65.355 (3.60x) | 67.128 (2.82x) |
| ls_vbuf_lh_2 | ds333 hvt what-if | 187.307 (10.36x) | 193.256 (8.52x) | 10.617 (0.59x) | 13.739 (0.58x) |
| ls_vbuf_lh_2 | **kit** | 18.078 | 22.689 | 18.143 | 23.788 |

VDDL current of the level shifters, ss, pA (included in the VPWR+VPB totals above):

| cell | DUT | A=0 VDDL | A=1 VDDL |
|---|---|---|---|
| ls_conv_lh_1 | ds272 | 3.255 (3.17x) | 95.284 (45.99x) |
| ls_conv_lh_1 | ds272 hvt what-if | 3.255 (3.17x) | 1.153 (0.56x) |
| ls_conv_lh_1 | ds333 | 3.287 (3.20x) | 95.304 (46.00x) |
| ls_conv_lh_1 | ds333 hvt what-if | 3.287 (3.20x) | 1.176 (0.57x) |
| ls_conv_lh_1 | **kit** | 1.027 | 2.072 |
| ls_vbuf_lh_1 | ds272 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | ds272 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | ds333 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | ds333 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_1 | **kit** | 1.027 | 2.072 |
| ls_vbuf_lh_2 | ds272 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | ds272 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | ds333 | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | ds333 hvt what-if | -0.000 (-0.00x) | -0.000 (-0.00x) |
| ls_vbuf_lh_2 | **kit** | 1.027 | 2.072 |

## Level shifters: lowest VDDL with full swing

Input swing VDDL, output judged against VPWR: the lowest VDDL of a 50 mV grid (1.2 V down to 0.25 V) at which, for it and every higher grid value, the output is >= 90 % / <= 10 % of VPWR before each input edge, at the end of the cycle and already three quarters through each half cycle; the cycle is 40.0 ns at VDDL >= 0.8 V and 10x longer per 100 mV below (so this is the swing reached within that time, not a delay figure). The tables above are at the nominal VDDL (1.2 V).

Columns "also": lower grid values that give full swing again below a failing one (the cycle, 10x longer per 100 mV, outgrows the switching time there); they do not count for the lowest VDDL. "stated min": `vddl min` of cells/<cell>/manifest.tcl (the range make check verifies, with its own cycle).

| cell | DUT | stated min | tt lowest | tt also | ss lowest | ss also |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | ds272 | 0.95 V | 0.95 V | - | 0.95 V | 0.35, 0.3, 0.25 V |
| ls_conv_lh_1 | ds333 | 0.95 V | 0.95 V | - | 0.95 V | 0.35, 0.3, 0.25 V |
| ls_conv_lh_1 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | - | 0.95 V | - | 0.90 V | - |
| ls_vbuf_lh_1 | ds272 | 0.7 V | 0.25 V | - | 0.25 V | - |
| ls_vbuf_lh_1 | ds333 | 0.7 V | 0.25 V | - | 0.25 V | - |
| ls_vbuf_lh_1 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | - | 0.95 V | - | 0.90 V | - |
| ls_vbuf_lh_2 | ds272 | 0.7 V | 0.25 V | - | 0.25 V | - |
| ls_vbuf_lh_2 | ds333 | 0.7 V | 0.25 V | - | 0.25 V | - |
| ls_vbuf_lh_2 | **kit** sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | - | 0.95 V | - | 0.90 V | - |
## From the Liberty files: ours next to the kit's at the same table point

Made by `tclsh bench/vs_kit_liberty.tcl "ds272 ds333" buf_1 buf_4 inv_1 inv_2 inv_4 ls_conv_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2` (part of `make reports/vs_kit.md`).
Both values are read from the Liberty tables (bilinear interpolation) at an input slew of 0.05 ns and a load of 0.0092 pF; ours from views/lib, the kit's from its sky130_fd_sc_hd Liberty of the same corner. Ratio = ours / kit. Times in ps, capacitance in fF, leakage in nW (the Liberty's cell_leakage_power).

### tt_025C_1v80

| cell | template | area um2 | Cin fF | tpLH ps | tpHL ps | rise ps | fall ps | leakage nW |
|---|---|---|---|---|---|---|---|---|
| buf_1 | ds272 | 7.51 (2.00x) | 1.93 (0.92x) | 115 (0.86x) | 113 (0.95x) | 87.7 (0.74x) | 51.2 (0.84x) | 0.356 (301.51x) |
| buf_1 | ds333 | 9.59 (2.55x) | 2.1 (1.00x) | 117 (0.88x) | 116 (0.98x) | 88.5 (0.75x) | 52.1 (0.85x) | 0.356 (301.51x) |
| kit sky130_fd_sc_hd__buf_1 | | 3.75 | 2.1 | 133 | 119 | 118 | 61.3 | 0.00118 |
| buf_4 | ds272 | 11.3 (1.50x) | 2.62 (1.09x) | 95.6 (0.88x) | 121 (0.87x) | 33.3 (0.83x) | 30.2 (0.93x) | 1.28 (265.93x) |
| buf_4 | ds333 | 14.4 (1.92x) | 2.79 (1.16x) | 97.9 (0.90x) | 124 (0.89x) | 34.1 (0.85x) | 31.2 (0.96x) | 1.28 (265.93x) |
| kit sky130_fd_sc_hd__buf_4 | | 7.51 | 2.4 | 108 | 139 | 40.4 | 32.5 | 0.0048 |
| inv_1 | ds272 | 3.75 (1.00x) | 2.6 (1.13x) | 83.5 (0.96x) | 57.4 (0.97x) | 86.9 (1.02x) | 45.7 (0.97x) | 0.256 (47.97x) |
| inv_1 | ds333 | 4.8 (1.28x) | 2.77 (1.20x) | 84.3 (0.97x) | 57.8 (0.98x) | 87.7 (1.03x) | 46 (0.98x) | 0.256 (47.97x) |
| kit sky130_fd_sc_hd__inv_1 | | 3.75 | 2.3 | 87.2 | 59.3 | 85.3 | 47.2 | 0.00533 |
| inv_2 | ds272 | 5 (1.33x) | 4.97 (1.12x) | 55.1 (0.87x) | 39.9 (0.98x) | 47.5 (0.95x) | 27.2 (1.00x) | 0.511 (120.32x) |
| inv_2 | ds333 | 6.39 (1.70x) | 5.21 (1.17x) | 55.5 (0.88x) | 40.2 (0.99x) | 47.9 (0.96x) | 27.4 (1.01x) | 0.511 (120.32x) |
| kit sky130_fd_sc_hd__inv_2 | | 3.75 | 4.46 | 63.1 | 40.6 | 49.9 | 27.2 | 0.00425 |
| inv_4 | ds272 | 7.51 (1.20x) | 9.72 (1.08x) | 41.4 (0.77x) | 30.6 (0.95x) | 31.3 (0.87x) | 19.4 (0.95x) | 1.02 (229.05x) |
| inv_4 | ds333 | 9.59 (1.53x) | 10.1 (1.12x) | 41.9 (0.78x) | 31 (0.96x) | 31.6 (0.88x) | 19.5 (0.96x) | 1.02 (229.05x) |
| kit sky130_fd_sc_hd__inv_4 | | 6.26 | 9 | 53.5 | 32.3 | 35.8 | 20.4 | 0.00446 |
| ls_conv_lh_1 | ds272 | 27.5 (0.79x) | 3.53 (0.59x) | 231 (0.86x) | 719 (3.62x) | 119 (0.97x) | 91 (1.74x) | 0.272 (32.24x) |
| ls_conv_lh_1 | ds333 | 35.2 (1.00x) | 3.7 (0.62x) | 235 (0.88x) | 734 (3.69x) | 120 (0.98x) | 93.6 (1.78x) | 0.272 (32.24x) |
| kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | | 35 | 6 | 268 | 199 | 122 | 52.4 | 0.00845 |
| ls_vbuf_lh_1 | ds272 | 25 (0.71x) | 25.2 (4.20x) | 253 (0.94x) | 389 (1.96x) | 91.6 (0.75x) | 85 (1.62x) | 1.63 (193.24x) |
| ls_vbuf_lh_1 | ds333 | 32 (0.91x) | 25.9 (4.32x) | 258 (0.96x) | 397 (2.00x) | 92.5 (0.76x) | 86.7 (1.65x) | 1.63 (193.24x) |
| kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | | 35 | 6 | 268 | 199 | 122 | 52.4 | 0.00845 |
| ls_vbuf_lh_2 | ds272 | 25 (0.71x) | 25.4 (4.23x) | 253 (0.94x) | 434 (2.19x) | 59.7 (0.49x) | 76.6 (1.46x) | 1.89 (223.49x) |
| ls_vbuf_lh_2 | ds333 | 32 (0.91x) | 26.1 (4.35x) | 258 (0.96x) | 444 (2.24x) | 60.7 (0.50x) | 78.4 (1.50x) | 1.89 (223.49x) |
| kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | | 35 | 6 | 268 | 199 | 122 | 52.4 | 0.00845 |

### ss_100C_1v60

| cell | template | area um2 | Cin fF | tpLH ps | tpHL ps | rise ps | fall ps | leakage nW |
|---|---|---|---|---|---|---|---|---|
| buf_1 | ds272 | 7.51 (2.00x) | 1.9 (0.92x) | 160 (0.71x) | 158 (0.77x) | 114 (0.60x) | 77.8 (0.66x) | 2.13 (0.48x) |
| buf_1 | ds333 | 9.59 (2.55x) | 2.07 (1.00x) | 164 (0.73x) | 163 (0.79x) | 115 (0.60x) | 78.9 (0.67x) | 2.13 (0.48x) |
| kit sky130_fd_sc_hd__buf_1 | | 3.75 | 2.06 | 225 | 206 | 191 | 119 | 4.39 |
| buf_4 | ds272 | 11.3 (1.50x) | 2.58 (1.07x) | 134 (0.71x) | 163 (0.68x) | 46.4 (0.68x) | 42.7 (0.76x) | 7.08 (1.02x) |
| buf_4 | ds333 | 14.4 (1.92x) | 2.75 (1.14x) | 137 (0.73x) | 168 (0.70x) | 47.6 (0.69x) | 44 (0.79x) | 7.08 (1.02x) |
| kit sky130_fd_sc_hd__buf_4 | | 7.51 | 2.41 | 189 | 240 | 68.5 | 55.8 | 6.94 |
| inv_1 | ds272 | 3.75 (1.00x) | 2.56 (1.14x) | 103 (0.83x) | 80 (0.81x) | 112 (0.86x) | 70 (0.78x) | 1.42 (0.35x) |
| inv_1 | ds333 | 4.8 (1.28x) | 2.73 (1.22x) | 104 (0.84x) | 80.7 (0.82x) | 113 (0.87x) | 70.5 (0.78x) | 1.42 (0.35x) |
| kit sky130_fd_sc_hd__inv_1 | | 3.75 | 2.24 | 124 | 99 | 130 | 90 | 4.03 |
| inv_2 | ds272 | 5 (1.33x) | 4.89 (1.10x) | 66.7 (0.74x) | 54.5 (0.83x) | 59.6 (0.76x) | 37.8 (0.82x) | 2.83 (0.62x) |
| inv_2 | ds333 | 6.39 (1.70x) | 5.13 (1.15x) | 67.3 (0.74x) | 55 (0.84x) | 60.2 (0.76x) | 38.1 (0.82x) | 2.83 (0.62x) |
| kit sky130_fd_sc_hd__inv_2 | | 3.75 | 4.46 | 90.5 | 65.8 | 78.7 | 46.2 | 4.57 |
| inv_4 | ds272 | 7.51 (1.20x) | 9.56 (1.07x) | 49.8 (0.66x) | 42.5 (0.82x) | 37.1 (0.68x) | 24.2 (0.81x) | 5.66 (0.93x) |
| inv_4 | ds333 | 9.59 (1.53x) | 9.95 (1.11x) | 50.4 (0.67x) | 43 (0.83x) | 37.6 (0.69x) | 24.4 (0.82x) | 5.66 (0.93x) |
| kit sky130_fd_sc_hd__inv_4 | | 6.26 | 8.97 | 75 | 52 | 54.8 | 29.9 | 6.1 |
| ls_conv_lh_1 | ds272 | 27.5 (0.79x) | 3.46 (0.59x) | 420 (0.91x) | 1.18e+03 (3.32x) | 205 (1.04x) | 134 (1.39x) | 1.54 (0.10x) |
| ls_conv_lh_1 | ds333 | 35.2 (1.00x) | 3.63 (0.62x) | 427 (0.92x) | 1.2e+03 (3.39x) | 206 (1.05x) | 137 (1.42x) | 1.54 (0.10x) |
| kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | | 35 | 5.85 | 462 | 354 | 196 | 97 | 14.9 |
| ls_vbuf_lh_1 | ds272 | 25 (0.71x) | 24.1 (4.13x) | 404 (0.87x) | 611 (1.73x) | 124 (0.63x) | 126 (1.30x) | 4.79 (0.32x) |
| ls_vbuf_lh_1 | ds333 | 32 (0.91x) | 24.9 (4.26x) | 412 (0.89x) | 625 (1.77x) | 125 (0.64x) | 129 (1.33x) | 4.8 (0.32x) |
| kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | | 35 | 5.85 | 462 | 354 | 196 | 97 | 14.9 |
| ls_vbuf_lh_2 | ds272 | 25 (0.71x) | 24.3 (4.14x) | 415 (0.90x) | 680 (1.92x) | 89.1 (0.45x) | 113 (1.16x) | 6.21 (0.42x) |
| ls_vbuf_lh_2 | ds333 | 32 (0.91x) | 25 (4.28x) | 425 (0.92x) | 696 (1.97x) | 90.8 (0.46x) | 115 (1.19x) | 6.21 (0.42x) |
| kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | | 35 | 5.85 | 462 | 354 | 196 | 97 | 14.9 |

