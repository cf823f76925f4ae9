# Device sizing of release 1 (VDDH = 1.8 V)

Every cell is written once (`cells/<cell>/layout.tcl`) and must fit the smaller row, so widths are bounded by
ds272's device rows: wn <= 0.65, wp <= 1.00 um (ds333 allows 0.85 / 1.25 but uses the same
description). All gates are L = 0.15 um. Measured results against the kit's hd cells, post
extraction and in one ngspice session per cell: `reports/vs_kit.md` (`make reports/vs_kit.md`).

## Device types

| Choice | Why | Cost |
|---|---|---|
| NMOS `nfet_01v8` | as the kit's hd cells | none |
| PMOS `pfet_01v8` (standard Vt), where the kit's hd cells use `pfet_01v8_hvt` | faster rising edges at the same width (inv_1 tpLH 0.76x of the kit's at tt, 0.71x at ss), and the conventional level shifter's input inverter works at lower VDDL | leakage with the PMOS off: inv_1 at A=1 leaks about 186x the kit's at tt and about 745x at ss (280 pA against 1.5 pA at tt, VPWR + VPB); with the NMOS off it is the kit's (1.00..1.03x). Numbers and per-state tables in reports/vs_kit.md |

## Widths

| Cell | Devices (w in um) | Why |
|---|---|---|
| inv_1 | P 1.00, N 0.65 | the full ds272 rows: one finger, the kit's inv_1 drive, P/N about 1.5 (mobility ratio with standard-Vt PMOS) |
| inv_2 | 2 x (P 1.00, N 0.65) | two inv_1 fingers sharing the supply contacts |
| inv_4 | 4 x (P 1.00, N 0.65) | four fingers |
| buf_1 | stage 1 P 0.64, N 0.42; stage 2 P 1.00, N 0.65 | a small first stage keeps the input capacitance near the kit's (ours 0.86x) with a stage ratio of about 1.6 |
| buf_4 | stage 1 P 1.00, N 0.65; stage 2 4 x (P 1.00, N 0.65) | a stage ratio of 4 (fan-out 4 inside the cell), input as inv_1 |
| conb_1 | two res_generic_po, 0.33 x 0.10 | the narrowest poly with a licon (0.17 + 2 x 0.08); the body 0.10 long: the tie stays within 2.05 mV of its rail at 100 uA (`checks/dc_test.tcl tie`, ss), far inside the stated 10 mV |
| ls_conv_lh_1 | MP0 0.42 (island, on VDDL), MN0 0.65; MN1, MN2 0.65; MP1, MP2 each two 0.42 gates in series; MP3 1.00, MN3 0.65 | the pull-downs as wide as the row allows and the cross-coupled PMOS weak (minimum width, twice the length by two gates in series): the pull-down, driven only to VDDL, has to overpower a PMOS driven to VDDH. With single 0.42 x 0.15 PMOS the cell stopped at VDDL 1.1 V; the series pair brings it to 0.95 V for 2 more sites. MP0 is held to 0.42 by the island's height in ds272 (templates.md). The output inverter is inv_1 |

## What the level shifter reaches

With these widths `ls_conv_lh_1` reaches full swing (X >= 90 % / <= 10 % of VPWR) down to
VDDL = 0.95 V at tt and ss in both rows (a 10 ns cycle: at this VDDL the check is of swing, not
speed), and not at 0.90 V. `make check` runs the model check at 1.2 V (2 ns cycle) and at 0.95 V:
`checks/sim_vs_model.sh build/<T>/ext/<T>__ls_conv_lh_1_pex.spice <T>__ls_conv_lh_1
cells/ls_conv_lh_1/model.v ls_conv_lh_1 tt|ss OUT vddl=0.90 period=10n` shows the failure at 0.90 V.
The weak pull-ups cost the falling output: tpHL is 707 ps at tt (1.44x the kit's lsbuf, which
buffers its output) while tpLH is 226 ps (0.76x) (reports/vs_kit.md). The conventional design is
limited by the ratio fight (thesis, section 2.1); going lower or faster needs a current-limited
design, which release 2 brings.

## Area

Our cells are wider than the kit's where a second stage or a diffusion break needs room for a
poly contact (buf_1 6 sites against 3, buf_4 9 against 6, inv_2 4 against 3); the area ratios are
in reports/vs_kit.md. ls_conv_lh_1 is 22 single-height sites, its own well taps included; 1.27 um of nwell space on both sides
of its VDDL island is the largest part of that.
