# Figures not yet met

Every stated goal figure that is not met yet, one row each: the figure, the goal, what was
measured and the command that measures it. `make check` prints this list at its end; a row leaves
only when the figure is met and `make check` checks it. No release is cut while a row is here.
"(not in the repo yet)" in the command column means the measuring bench is part of the open work
named in the row; the value shown was measured by hand as stated.

| figure | goal | measured | command |
|---|---|---|---|
| ls_conv_lh_1 lowest full-swing VDDL, ss 1.60 V -40 C, 10 ns cycle (issue 12) | <= 0.95 V (its release-1 stated min; the manifest now states 1.05 V, which make check proves at tt, ss 100 C and ss -40 C) | ds272 1.05 V (fails at 1.00 V and 0.95 V); ds333 0.95 V (meets it; fails at 0.90 V). Re-measured 2026-12-17 on the cells as built now; this row had ds333 failing 0.95 V |  `checks/sim_vs_model.sh build/ds272/ext/ds272__ls_conv_lh_1_pex.spice ds272__ls_conv_lh_1 cells/ls_conv_lh_1/model.v ls_conv_lh_1 ss_cold build/unmet/ls vddl=0.95 period=10n` |
| ds333 vs sky130_fd_sc_hs: mean delay below hs at hs's area or less, leakage (mean of A=0 and A=1, VPWR+VPB) no worse, inv_1/2/4 buf_1/4, tt and ss (issue 11 item 3) | delay < 1.00x, area <= 1.00x, leakage <= 1.00x | area 1.00 / 1.00 / 1.00 / 0.75 / 0.86x (met); mean delay tt 1.08 / 1.07 / 1.04 / 1.05 / 1.17x, ss 1.09 / 1.07 / 1.04 / 1.05 / 1.18x; leakage tt 0.96 / 0.96 / 0.96 / 1.11 / 0.88x, ss 1.00 / 1.00 / 1.00 / 1.11 / 0.89x. What-ifs (the extracted netlists with widths scaled, not laid out): PMOS x1.25 and NMOS x1.1 (the ds333 rows' room) beat hs's delay on inv_1/2/4 and buf_1 (0.94..0.97x) but leak 1.04x at tt (standard-Vt PMOS leakage grows with width: hs's 1.12 um is the most that leaks no more), and with L 0.155 they pass all four (delay 0.97..0.996x, leakage 0.43..0.63x), but an odd-5 nm gate length puts centred gate edges off the 5 nm grid; NMOS 0.80 (needs ndev.yhi 1.17) with PMOS 1.08..1.12 sits at 1.00x leakage. buf_4 stays 1.12..1.22x in every what-if: its stage 1 is inv_1-sized driving 4 fingers (hs: 2 fingers in 7 sites), and the description is shared with ds272, which matches hd at 6 sites (a per-template column override would be needed) | `make reports/vs_kit.md`, then `tclsh checks/kit_parity.tcl -below build/vs_kit/results.tsv ds333:hs views/lef/ds333.lef $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef ds333__ sky130_fd_sc_hs__ 1.0 inv_1 inv_2 inv_4 buf_1 buf_4` |
| Best level shifter at VDDL 1.2 V, tt, vs lpflow_lsbuf_lh_isowell_tap_1 (issue 12) | tpLH <= 296 ps and tpHL <= 490 ps, area <= 17.5 um2, leakage <= 2x kit | ls_vbuf_lh_1 extracted, ds272: 248 / 373 ps (met); area 25.0 um2 (20 sites, 1.43x the goal, 0.71x the kit); leakage VPWR+VPB A=0 873 pA vs kit 3.51 pA (249x), A=1 3.22 vs 3.50 pA (0.92x); the hvt what-if of the same layout: A=0 5.03 pA (1.43x), so hvt PMOS would meet it (all at the converged leakage gmin, issue 26: 874 / 3.52 / 5.12 pA at the bench's former 1e-15 S); tried with the flavour format (M1, M5, M10 hvt: tt VPWR A=0 1.8 nA -> 84 pA in bench/shifters.tcl static at ngspice's default gmin, where the layout as built now gives 0.87 nA (issue 26), limits unchanged, tpLH 231 -> 263 ps) but ds333 then fails hvtp.2 across mirrored rows (the hvtp grown round a top-aligned PMOS ends 0.055 short of the row edge and ds333 has no hvtp band): needs the retargeter to carry a flavour implant to the row edge | `make reports/vs_kit.md` (tt tables) |
| Release-2 shifter cells laid out in both rows through every check (issue 12 item 1, 2) | 14 cells: ls_dcl, ls_rcc, ls_rowcm, ls_vbuf (_1, _2), ls_lecc, and the lvt option of each (ls_vbuf_lvt _1, _2) and of ls_conv | 9 laid out (ls_vbuf_lh_1, ls_vbuf_lh_2, ls_vbuf_lvt_lh_1, ls_vbuf_lvt_lh_2 (21 sites; abuts two to a run between taps, checks/tap_row.tcl), ls_conv_lvt_lh_1, ls_rcc_lh_1, ls_rcc_lvt_lh_1, ls_dcl_lh_1, ls_dcl_lvt_lh_1), besides ls_vbuf_ntv_lh_1 (ls_vbuf_lh_1 sized for 0.60 V at ss -40 C, 24 sites); ls_rowcm_lh_1 / _lvt cannot switch at ss 1.60 V -40 C with standard PMOS (the draft at VDDL 1.2 V, 10 ns half periods: X 0.17 / 0.47 V at the ends of the high halves, 0.26 / 0.90 V at the ends of the low ones; its reference branch holds two PMOS diode drops, 1.7 V > VDDH; the other readings tried stop on MP5, whose gate Q2 stays a diode drop above 0 V: docs/sizing.md) and the rows hold no lvt PMOS (lvtn at the VPWR edge: lvtn.2 / lvtn.9); ls_lecc drafts do not switch | `make -j8 check` (per-cell jobs `<T>.<cell>.*`); rowcm: `tclsh bench/shifters.tcl -src bench/shifter_drafts -what sweep -corners ss_cold ls_rowcm_lh_1` |
| ls_vbuf_lh_1 / ls_vbuf_lh_2 lowest VDDL at ss 1.60 V -40 C, 10 ns cycle (issue 12 item 5) | full swing at 0.70 V (their earlier stated min; the manifests now state 0.80 V, proven by make check at tt, ss 100 C and ss -40 C) | 0.80 V (0.75 V and 0.70 V fail), both cells, ds272 and ds333; make check keeps 0.70 V as a fault job that must fail. The same circuit resized, ls_vbuf_ntv_lh_1 (24 sites against 20), passes 0.70 V and states 0.60 V (docs/sizing.md); the 20/21-site cells keep their sizes | `checks/sim_vs_model.sh build/ds272/ext/ds272__ls_vbuf_lh_1_pex.spice ds272__ls_vbuf_lh_1 cells/ls_vbuf_lh_1/model.v ls_vbuf_lh_1 ss_cold build/unmet/vb vddl=0.75 period=10n` |
| ls_lecc_lh_1 / ls_lecc_lvt_lh_1 full swing (issue 12) | full swing at its stated VDDL range | no full swing at any VDDL, any corner (draft) | `tclsh bench/shifters.tcl -src bench/shifter_drafts -what sweep ls_lecc_lh_1` |
| Dynamic nodes hold 1 ms, ss 100 C and ss -40 C, in make check (issue 12 item 5) | every shifter holds | the eleven laid-out shifters hold at their stated nominal and minimum VDDL, both rows, checked by make check (`<T>.<cell>.hold`; ls_rcc_lh_1, ls_dcl_lh_1 at 1.2 / 1.0 V, ls_rcc_lvt_lh_1 at 1.2 / 0.40 V, ls_dcl_lvt_lh_1 at 1.2 / 0.80 V); below its range ls_dcl_lh_1 does not switch at 0.4 V (ss, ss -40 C: X 8.7 mV and 17 uV with A high, extracted); not yet for the remaining drafts (pre-layout: rowcm holds; lecc fails) | `checks/shifter_hold.sh ds272 CELL build/hold` (drafts: `tclsh bench/shifters.tcl -src bench/shifter_drafts -what hold CELL`) |
| Liberty of every shifter at VDDL 1.2 V and 0.6 V, every corner (issue 12 item 6) | both VDDL characterized | all eleven laid-out shifters at 1.2 V (tt, ss, ff); at 0.60 V the four whose stated range reaches it: ls_vbuf_lvt_lh_1, ls_vbuf_lvt_lh_2, ls_vbuf_ntv_lh_1, ls_rcc_lvt_lh_1 (`<T>_<corner>_vddl0v60.lib`, tt, ss, ff); the other seven state minima above 0.60 V (ls_conv_lh_1 1.05, ls_conv_lvt_lh_1 1.00, ls_vbuf_lh_1/_2 0.80, ls_rcc_lh_1 1.00, ls_dcl_lh_1 1.00, ls_dcl_lvt_lh_1 0.80 V at ss -40 C), so they have no 0.60 V view | `make build/views/lib/ds272_tt_025C_1v80_vddl0v60.lib` |
| Shifter sweep and temperature table after extraction (issue 12 items 3, 4, 8) | on extracted netlists, every shifter, in vs_kit.md too | extracted for the laid-out ls_conv_lh_1, ls_vbuf_lh_1, ls_vbuf_lh_2, ls_vbuf_ntv_lh_1, ls_vbuf_lvt_lh_1, ls_vbuf_lvt_lh_2, ls_conv_lvt_lh_1, ls_rcc_lh_1, ls_rcc_lvt_lh_1, ls_dcl_lh_1, ls_dcl_lvt_lh_1 (reports/shifters.md; lowest full-swing VDDL tt / ss / ss -40 C: ls_rcc_lh_1 0.80 / 0.30 / 1.00 V, ls_rcc_lvt_lh_1 0.25 / 0.25 / 0.45 V, ls_dcl_lh_1 0.80 / 0.80 / 1.00 V, ls_dcl_lvt_lh_1 0.30 / 0.25 / 0.80 V, both rows); every laid-out shifter is in reports/vs_kit.md since 2026-12-17 (the bench had stopped on ls_conv_lvt_lh_1 while ngspice's first operating-point fallback counted as an error, until issue 26). Not met: rowcm and lecc, pre-layout only, and their static-current table in reports/shifters.md is at ngspice's default gmin, because the drafts' bench (`-src bench/shifter_drafts`) stops on `ds_nfet not in the kit's continuous models` | `tclsh bench/shifters.tcl -src ds272 CELL` (laid out); `-src bench/shifter_drafts CELL` (drafts) |
| ds272 area of the gates vs hd, in sites (issue 13) | <= hd, cell by cell | nand2_1 5/3, nor2_1 5/3, nand3_1 6/4, nor3_1 6/4, a21oi_1 6/4, o21ai_1 6/4, and2_1 6/5, or2_1 6/5, a21o_1 8/6, o21a_1 8/6, clkbuf_1 6/3, clkbuf_4 9/6, xor2_1 9/7, xnor2_1 9/7, mux2_1 11/9 (the 0.23 um slot grid: hd packs contact-gate at 0.21 um; xor2_1/xnor2_1: a diffusion break between their two stages and an li1 loop to the output pin, mux2_1: a break before the output inverter and node columns that keep its eight poly contacts three slots apart; one diffusion for xor2_1, its nor2 and a21oi sharing a VPWR/VGND column with the a21oi's nr PMOS on the rail side, would take 7 sites but puts five gates of five nets two slots apart, whose pc contacts must be three apart (a pp contact only beside 0.42 um PMOS): that needs a second contact height for NMOS-side pads); o22ai_1 6/5 (at the minimum pitch, four poly contacts on one level kept three slots apart, poly.2, take 11 slots); nand2_2 5/5, nor2_2 5/5 and a22oi_1 6/6 meet it | `tclsh tcl/query.tcl cells/<cell>/layout.tcl sites` against the hd LEF's SIZE / 0.46 |
| ds333 area of the gates vs hs, in sites (issue 13) | <= hs | nand2_1 5/3, nor2_1 5/3, nand3_1 6/5, nor3_1 6/4, a21oi_1 6/4, o21ai_1 6/5, and2_1 6/5, or2_1 6/5, a21o_1 8/7, o21a_1 8/6, clkbuf_1 6/4, clkbuf_4 9/6, xor2_1 9/8, xnor2_1 9/7, mux2_1 11/9; nand2_2 5/5, nor2_2 5/5, a22oi_1 6/6, o22ai_1 6/6 meet it | as above, hs LEF ($FLOW_HOME/platforms/sky130hs/lef) SIZE / 0.48 |
| ds272 gates vs sky130_fd_sc_hd: mean delay, each gate's mean over its input arcs (each input switching, the others at non-controlling values), tt and ss (issue 13 item 2; the parity issue's limits) | mean delay <= 1.00x hd, leakage (mean over the input states) <= 1.5x, area <= 1.00x (the area row above) | mean delay tt / ss: nor2_1 1.003 / 1.004x, nor2_2 1.007 / 1.009x, o21ai_1 1.013 / 1.017x, a21oi_1 1.050 / 1.056x, a21o_1 1.061 / 1.071x, o21a_1 1.068 / 1.076x, o22ai_1 1.080 / 1.088x; xor2_1 1.067 / 1.073x, xnor2_1 1.065 / 1.071x, mux2_1 1.010 / 1.005x; the other nine 0.70..1.00x; leakage 0.79..1.40x, all 19 within 1.5x | `make reports/vs_kit.md` (it stopped on ls_conv_lvt_lh_1 while ngspice's first operating-point fallback counted as an error, until issue 26), then `tclsh checks/kit_parity.tcl build/vs_kit/results.tsv ds272 build/views/lef/ds272.lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef ds272__ sky130_fd_sc_hd__ 1.5 nand2_1 nand2_2 nor2_1 nor2_2 nand3_1 nor3_1 a21oi_1 o21ai_1 a22oi_1 o22ai_1 and2_1 or2_1 a21o_1 o21a_1 clkbuf_1 clkbuf_4 xor2_1 xnor2_1 mux2_1` |
| ds333 gates vs sky130_fd_sc_hs: mean delay below hs, leakage no worse, tt and ss (issue 13 item 2; the parity issue's limits) | mean delay < 1.00x, leakage (mean over the input states, VPWR + VPB) <= 1.00x, area <= 1.00x (the area row above) | mean delay tt / ss: nand2_1 1.094 / 1.104x, nand2_2 1.065 / 1.076x, nor2_1 1.095 / 1.098x, nor2_2 1.024 / 1.016x, nand3_1 1.086 / 1.097x, nor3_1 1.089 / 1.088x, a21oi_1 1.137 / 1.146x, o21ai_1 1.114 / 1.122x, a22oi_1 1.133 / 1.144x, o22ai_1 1.169 / 1.186x, and2_1 1.047 / 1.044x, or2_1 1.009x (tt; ss 0.998x), a21o_1 1.091 / 1.098x, o21a_1 1.103 / 1.109x, clkbuf_1 1.002x (tt; ss 0.992x), xor2_1 1.090 / 1.088x, xnor2_1 1.142 / 1.149x, mux2_1 1.396 / 1.465x; clkbuf_4 meets it (0.994 / 0.992x). Leakage above hs: and2_1 1.08 / 1.09x, or2_1 1.13 / 1.13x, o21a_1 1.06 / 1.07x, xnor2_1 1.07 / 1.08x; the rest 0.37..1.00x (nor2_2 and nor3_1 at ss, 1.004 / 1.002x at ngspice's default gmin, are within it at the converged one, issue 26). hs draws its gates with PMOS 1.12 um and NMOS 0.74 um (nand2_1, a21oi_1, o22ai_1, read from its extracted cells); ours keep hd's 1.00 and 0.65, shared with ds272: the delay gap of the inverters' row above | `make reports/vs_kit.md` (it stopped on ls_conv_lvt_lh_1 while ngspice's first operating-point fallback counted as an error, until issue 26), then `tclsh checks/kit_parity.tcl -below build/vs_kit/results.tsv ds333:hs build/views/lef/ds333.lef $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef ds333__ sky130_fd_sc_hs__ 1.0 nand2_1 nand2_2 nor2_1 nor2_2 nand3_1 nor3_1 a21oi_1 o21ai_1 a22oi_1 o22ai_1 and2_1 or2_1 a21o_1 o21a_1 clkbuf_1 clkbuf_4 xor2_1 xnor2_1 mux2_1` |
| gcd mapped on our cells alone, flip-flops included, area vs the kit's mapping (issue 13, issue 14) | <= kit | ds272 2777.9 um2 (239 cells, 17 types) vs hd 2124.5 (192, 31 types): 1.31x; ds333 3557.0 (242) vs hs 2954.4 (186): 1.20x (larger cells, and a flop of 24 sites against 16/17) | `make reports/gcd_synth.md` |
| Sequentials of issue 14 in both rows through every check: dfxtp_tspc_1/_2, plat_1/_2, pulsegen_1, lsdff_tspc_1, lspl_1, dfxtp_1, dfrtp_1 (issue 14 items 1, 2) | all nine | dfxtp_1 and dfrtp_1 built (both rows, every check; dfrtp_1's Liberty with recovery, removal, the RESET_B pulse width and the clear arc); dfxtp_tspc_1, dfxtp_tspc_2, plat_1, plat_2, pulsegen_1 built (both rows, every check); not built: lsdff_tspc_1 and lspl_1 (the level-converting TSPC flop and pulsed latch: D and clock from VDDL, an island of VDDL PMOS as in ls_vbuf_lh_1; not drawn) | `make -j4 check` (per-cell jobs `<T>.<cell>.*`; JOBS=tspc, JOBS=plat, JOBS=pulsegen for one group) |
| Margin benches for every sequential at tt, ss 100 C, ss -40 C and ff -40 C (issue 14 item 3) | tables in reports/sequentials.md | dfxtp_tspc_1/_2, plat_1/_2, pulsegen_1: shortest capturing pulse, longest held phase (ss 100 C), keeper, pulse margin, both rows, in reports/sequentials.md, their stated limits in make check; not run: the static dfxtp_1 (nothing dynamic to hold; its pulse widths are in its Liberty) and the level-converting cells' lowest VDDL at ss -40 C (cells not built) | `tclsh bench/sequentials.tcl -src ds272 dfxtp_tspc_1 dfxtp_tspc_2 plat_1 plat_2 pulsegen_1` (and `-src ds333`) |
| dfxtp_1 area vs hd dfxtp_1, ds272 (issue 14) | <= 16 sites | 24 sites (11.04 x 2.72 um, 30.0 um2 vs 20.0): the clocked-inverter latches with split gates, node columns that keep each poly contact two slots from a signal contact, and met2 tracks for five long nets; a site more than its first drawing (23), whose M -> Mb inverter shared a rail contact with the S -> Q inverter: it now stands right of the latches, so that D, CLK and Q keep a met2 column free and the router leaves them (reports/block.md); compaction (shared contacts between the latches, fewer node columns) not done | `grep SIZE build/ds272/cells/ds272__dfxtp_1.lef` |
| dfxtp_1 area vs hs dfxtp_1, ds333 (issue 14) | <= 17 sites (8.16 um) | 24 sites (11.52 um) | `grep SIZE build/ds333/cells/ds333__dfxtp_1.lef` |
| dfrtp_1 area vs hd dfrtp_1, ds272 (issue 14) | <= 20 sites (9.20 um) | 29 sites (13.34 x 2.72 um, 36.3 um2 vs 25.0): dfxtp_1's latches (25 slots) with two NAND2 forward stages on one RESET_B contact (9 slots) and a D input inverter, 32 devices against the kit's 28 (the reset acts on non-clocked NAND2s, which puts one more inversion on D); compaction as for dfxtp_1 not done | `grep SIZE build/ds272/cells/ds272__dfrtp_1.lef` |
| dfrtp_1 area vs hs dfrtp_1, ds333 (issue 14) | <= 23 sites (11.04 um) | 29 sites (13.92 um) | `grep SIZE build/ds333/cells/ds333__dfrtp_1.lef` |
| plat_1 area vs hd dlxtp_1, ds272 (issue 14) | <= 12 sites | 16 sites (7.36 x 2.72 um): a set-reset latch written by NMOS stacks (the clocked-inverter writer of a first draft, 13 sites, needed a 360 ps pulse with hd's hvt PMOS), its two n-only stacks, the keeper and a shared output/D inverter each a diffusion of its own; plat_2 17 sites (no hd dlxtp_2) | `grep SIZE build/ds272/cells/ds272__plat_1.lef` |
| plat_2 area vs hs dlxtp_1, ds333 (issue 14; hs has no dlxtp_2) | <= 16 sites | 17 sites (8.16 um); plat_1 16 sites (met, equal) | `grep SIZE build/ds333/cells/ds333__plat_2.lef` |
| make check on a fresh clone within 60 minutes on 8 cores (the brief; issue 27) | <= 60 min, `bash .ci/run` end to end | 57 min on this machine's 8 cores (build 48, tests 10; reports/ci_time.md), of commit ed6a642; the tree since differs in its Liberty views, two checks' fixes and reports, not timed end to end again; 3 minutes inside the limit: met here, but make check does not time itself and a slower or shared machine can pass 60; the build is 369 CPU-minutes of ngspice, 47 % of it the sequential cells' characterization and 28 % the level shifters' (their fixed windows and steps: a step from the output alone put a shifter's energy 14 % off), which this issue did not make cheaper | `checks/ci_time.sh` (clones the tree, times `bash .ci/run`, writes reports/ci_time.md) |
| Case c-01 as given: every cell in rows N, FS, N (`tap CELL tap` three times, sharing VPWR, then VGND), both decks (issue 19, issue 28) | 0 errors in Magic drc(full) and in KLayout sky130A_mr.drc (feol, beol, offgrid), every cell of both templates | 14 cells fail, each a listed miss of make check (jobs `<T>.rows_c01.drc_magic`, `.drc_klayout`; Magic/KLayout errors): `c-01 ds272: ls_conv_lh_1 3/1, ls_conv_lvt_lh_1 3/3, ls_dcl_lh_1 3/1, ls_dcl_lvt_lh_1 3/5, ls_rcc_lh_1 3/1, ls_rcc_lvt_lh_1 3/3, ls_vbuf_lvt_lh_1 0/2, ls_vbuf_lvt_lh_2 0/2` `c-01 ds333: ls_conv_lh_1 3/1, ls_conv_lvt_lh_1 3/1, ls_dcl_lh_1 3/1, ls_dcl_lvt_lh_1 3/1, ls_rcc_lh_1 3/1, ls_rcc_lvt_lh_1 3/1`. All on the VGND rail rows 1 and 2 share: Magic 1 x nwell.2a and 2 x hvi.5 (two VDDL well islands 0.41 um apart), KLayout 1 x nwell.2a, and in ds272 lvtn.2 for the lvt NMOS (lvtn 0.055 um from VGND). Every other cell (39 of 47 in ds272, 41 of 47 in ds333) is clean in both decks. The failing cells are bound to upright rows (LEF `SYMMETRY Y`, no X; `tclsh checks/stack_rows.tcl bound templates/<T>.tcl`: ds272 all eleven shifters, ds333 the six with a well island), so no placement that keeps the LEF builds this arrangement; the block flows stand them upright only and every placed DEF of ours is checked so (checks/orient_lef.tcl, checks/island_stacking.tcl). No row has room for a free island cell: it needs 0.635 + 0.84 + 1.27 + 0.84 - 0.19 = 3.395 um (docs/templates.md, "Row conventions") | `checks/case_c01.sh ds272 magic build/unmet/c01_ds272` (then `klayout`; and ds333): every cell's count and rules, each judged against this row |
| A case just past and one just inside every limit make check applies, each side (issue 31) | a damage just past that fails and one just inside that passes, for every gate | made for pin access, the tie, the rails, kit parity (leakage, delay, area), LVS W and L, the full swing and the Liberty tolerances; none yet for: the shifters' 1 ms hold (`<T>.<cell>.hold`), the dynamic cells' stated limits (`<T>.<cell>.limits`: pulse width and held phase), the re-simulation's 1 ps timing floor, the kit block's 50 or more of our cells | `grep -e '[.]fault[.]' -e '[.]inside[.]' build/tests/results.txt` after `make check` (the pairs that exist) |
| Port order held in every LVS (issue 31) | a view whose ports are out of the cell's order fails | cells: the schematic's `.subckt` line against the layout netlist in every cell LVS, and `checks/port_order.tcl` (both netlists, LEF, Verilog signal ports); not held: a Verilog model's supply ports (their set only, in the kit's order), the block LVS (`checks/lvs_block.sh`, top-level ports by name) and the kit-cell self-test (`DS_LVS_PORT_ORDER=names`: the kit's GDS extracts as VPB VNB VGND VPWR A Y) | `tclsh checks/port_order.tcl ds272 $(tclsh tcl/cells.tcl list)`; `tests/cases/lvs_runner_selftest.sh` |
| Every Liberty entry against an independent simulation (issue 30) | each entry type compared with its own simulation | all but two: an input's max_transition (the grid's greatest slew) is compared with nothing, and an output's max_capacitance only with its own tables' greatest load (the largest load characterized, not a drive limit of the cell) | `tclsh checks/liberty_resim.tcl build/views/lib/ds272_tt_025C_1v80.lib build/tests/liberty/resim` (its report names what it compares) |
