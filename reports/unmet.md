# Figures not yet met

Every stated goal figure that is not met yet, one row each: the figure, the goal, what was
measured and the command that measures it. `make check` prints this list at its end; a row leaves
only when the figure is met and `make check` checks it. No release is cut while a row is here.
"(not in the repo yet)" in the command column means the measuring bench is part of the open work
named in the row; the value shown was measured by hand as stated.

| figure | goal | measured | command |
|---|---|---|---|
| ls_conv_lh_1 lowest full-swing VDDL, ss 1.60 V -40 C (issue 12) | <= 0.95 V (its stated min) | 1.00 V (fails at 0.95 V) | `checks/sim_vs_model.sh build/ds272/ext/ds272__ls_conv_lh_1_pex.spice ds272__ls_conv_lh_1 cells/ls_conv_lh_1/model.v ls_conv_lh_1 ss_cold build/unmet/ls vddl=0.95 period=10n` |
| ds272 area of inv_2 vs hd (issue 11) | <= 3 sites | 4 sites (1.33x) | `make reports/vs_kit.md` (area table) |
| ds272 area of inv_4 vs hd (issue 11) | <= 5 sites | 6 sites (1.20x) | `make reports/vs_kit.md` (area table) |
| ds272 area of buf_1 vs hd (issue 11) | <= 3 sites | 6 sites (2.00x) | `make reports/vs_kit.md` (area table) |
| ds272 area of buf_4 vs hd (issue 11) | <= 6 sites | 9 sites (1.50x) | `make reports/vs_kit.md` (area table) |
| ds272 leakage (VPWR+VPB, A=1) vs hd, inv_1 inv_2 inv_4 buf_1 buf_4, tt (issue 11) | <= 1.5x hd, cell by cell | 186x / 186x / 186x / 71x / 143x (standard-Vt PMOS) | `make reports/vs_kit.md` (static leakage, tt) |
| ds333 vs sky130_fd_sc_hs: mean delay below hs at hs's area or less, leakage no worse, inv_1/2/4 buf_1/4 (issue 11) | delay < 1.00x, area <= 1.00x, leakage <= 1.00x | delay 1.16 / 1.15 / 1.14 / 1.19 / 1.32x; area 1.00 / 1.33 / 1.20 / 1.50 / 1.29x | (not in the repo yet: hs in `bench/vs_kit.tcl`, issue 11 item 3; measured by hand, issue 11) |
| Kit-mixed real block (ORFS gcd) merged-GDS DRC, hd with ds272 and hs with ds333 (issue 11) | 0 errors each | 17 (hd) and 27 (hs) KLayout errors | (not in the repo yet: issue 11 item 5; measured by hand, issue 11) |
| Best lvt level shifter lowest full-swing VDDL (issue 12) | <= 0.40 V at ss -40 C, <= 0.35 V at ss 100 C and tt | no lvt shifter yet | (not in the repo yet: issue 12 sweep, `reports/shifters.md`) |
| Best standard-Vt level shifter lowest full-swing VDDL, ss -40 C (issue 12) | <= 0.60 V | 1.00 V (ls_conv_lh_1) | as the first row, with vddl=0.60 |
| Best level shifter at VDDL 1.2 V, tt, vs lpflow_lsbuf_lh_isowell_tap_1 (issue 12) | tpLH <= 296 ps and tpHL <= 490 ps, area <= 17.5 um2, leakage <= 2x kit | ls_conv_lh_1 ds272: tpLH 226 ps, tpHL 707 ps, 27.5 um2 | `make reports/vs_kit.md` (tt table, area table) |
| Logic gates so that ORFS gcd maps onto our cells alone (issue 13) | 19 listed gates in both rows, gcd with no kit cell | none built | (not in the repo yet: issue 13) |
| Sequentials: TSPC flops, pulsed latches, static flops (issue 14) | every cell in both rows with margin tables | none built | (not in the repo yet: issue 14) |
| Two-supply block and gcd on our cells alone (issue 15) | both sign off clean on both row heights | not built | (not in the repo yet: issue 15) |
