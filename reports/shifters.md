# Level shifters of release 2: sweep, temperature, energy, static current, hold

**Status.** ls_conv_lh_1, ls_conv_lvt_lh_1, ls_vbuf_lh_1, ls_vbuf_lh_2, ls_vbuf_ntv_lh_1,
ls_vbuf_lvt_lh_1, ls_vbuf_lvt_lh_2, ls_rcc_lh_1, ls_rcc_lvt_lh_1, ls_dcl_lh_1 and ls_dcl_lvt_lh_1
are laid out: their numbers below come from
the C-extracted netlists (`build/<T>/ext/<T>__<cell>_pex.spice`) of both rows. Every other shifter
is still a pre-layout draft (`bench/shifter_drafts/`; a laid-out cell's schematic is read from its
cell folder), simulated with the kit's models (`sky130.lib.spice`, trimmed to the devices used);
the last part of this report is that pre-layout run, the laid-out cells included for comparison
(it was made while ls_conv_lvt_lh_1, ls_vbuf_lvt_lh_1 and ls_vbuf_lvt_lh_2 were drafts: their rows
there are the drafts', whose files have since given way to the cell folders; the ls_vbuf_lvt_lh_2
draft had two fingers of M3 and M8, the cell has one each, as ls_vbuf_lvt_lh_1).

**rcc and dcl, extracted (both rows alike).** The thesis' regulated cross-coupled (ls_rcc_lh_1) and
double-current-limiter (ls_dcl_lh_1) shifters, standard-Vt, switch at ss 1.60 V -40 C from 1.00 V
(their drafts never did there; the laid-out cells differ from their drafts in gating and widths,
docs/sizing.md, so the drafts' rows in the pre-layout part are no longer theirs); ls_rcc_lh_1
reaches 0.30 V at ss 100 C, but at tt misses the 10 ns window at 0.70 V (0.65-0.35 V pass again),
so its tt figure is 0.80 V. At 1.2 V, tt (ds272): ls_rcc_lh_1 183 / 640 ps, ls_dcl_lh_1 241 / 552 ps.
ls_dcl_lh_1 keeps the reduced swing the thesis criticises: 27 nA from VPWR at tt with A low
(ls_rcc_lh_1 0.35 nA; both at the converged leakage gmin of issue 26, 122 and 0.48 nA before). lvt options: ls_rcc_lvt_lh_1 0.25 / 0.25 / 0.45 V (tt / ss / ss -40 C; 0.40 V
in make check's own longer cycle, its manifest's minimum), ls_dcl_lvt_lh_1 0.30 / 0.25 / 0.80 V.
ls_rowcm_lh_1 is not laid out: it cannot switch at ss -40 C with standard PMOS (docs/sizing.md).

**Standard Vt down to 0.60 V at ss -40 C (goal met).** ls_vbuf_ntv_lh_1, ls_vbuf_lh_1's circuit with
the VDDL-driven NMOS at L 0.18 and more fingers (M3 x3, M4 x2, M8 x4) and one M5 finger, 24 sites
(docs/sizing.md), reaches full swing down to 0.60 V at ss 1.60 V -40 C in both rows (0.70 V:
tpLH / tpHL 3.9 / 6.5 ns in the 10 ns half period; 0.60 V: 35 / 54 ns in 100 ns, ds272) and to
0.25 V at tt and ss 100 C; its manifest states 0.60 V and `make check` proves it at tt, ss 100 C
and ss -40 C (the model check's own, longer cycle also passes 0.55 V and fails 0.50 V). At 1.2 V,
tt it is a little faster than ls_vbuf_lh_1 (206 / 383 ps against 231 / 374 ps, ds272); with A low
it draws 0.58 nA from VPWR at tt (ls_vbuf_lh_1: 0.87 nA, two M5 fingers), with A high 12.9 pA
(ls_vbuf_lh_1: 3.2 pA: the L 0.18 NMOS leak more; at the converged leakage gmin of issue 26). Quick check:
`tclsh bench/shifters.tcl -src ds272 -what sweep -corners ss_cold ls_vbuf_ntv_lh_1` (and `-src ds333`).

**lvt options, extracted (both rows alike).** ls_vbuf_lvt_lh_1 reaches full swing down to 0.35 V at
ss 1.60 V -40 C and to 0.25 V at tt and ss 100 C (goals 0.40 / 0.35 V: met; its manifest states
0.35 V and `make check` proves it at all three corners); at 1.2 V, tt, it is slower than
ls_vbuf_lh_1 (tpLH / tpHL 321 / 618 ps, ds272: its C-element stack turned over to fit 20 sites,
docs/sizing.md). At 0.4 V, tt it switches in 257 / 126 ns and holds 1 ms at ss 100 C and -40 C.
ls_vbuf_lvt_lh_2 (its second output finger, 21 sites) reaches 0.40 V at ss -40 C in the sweep's
half period (at 0.35 V not within its 31.6 us) and 0.25 V at tt and ss 100 C; its manifest
states 0.35 V, which the model check's cycle (63 us at 0.35 V) passes at all three corners in
`make check`; at 1.2 V, tt 330 / 714 ps (ds272).
ls_conv_lvt_lh_1 stops at 1.00 V at every corner: lvt pull-downs do not move the ratio fight.

Made by (about 1 minute on 8 cores; `-reuse 1` lets one run per cell and source go first):

    LS="ls_conv_lh_1 ls_conv_lvt_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2 ls_vbuf_lvt_lh_1 ls_vbuf_lvt_lh_2 ls_vbuf_ntv_lh_1 ls_rcc_lh_1
        ls_rcc_lvt_lh_1 ls_dcl_lh_1 ls_dcl_lvt_lh_1"; DR="ls_conv_lh_1 ls_conv_lvt_lh_1 ls_dcl_lh_1 ls_dcl_lvt_lh_1 ls_lecc_lh_1 ls_lecc_lvt_lh_1 ls_rcc_lh_1
        ls_rcc_lvt_lh_1 ls_rowcm_lh_1 ls_rowcm_lvt_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2 ls_vbuf_lvt_lh_1 ls_vbuf_lvt_lh_2"
    make -j8 $(for t in ds272 ds333; do for c in $LS; do echo build/$t/ext/${t}__$c.spice; done; done)
    for t in ds272 ds333; do for c in $LS; do tclsh bench/shifters.tcl -src $t -reuse 1 $c > /dev/null & done; done
    for c in $DR; do tclsh bench/shifters.tcl -src bench/shifter_drafts -reuse 1 $c > /dev/null & done; wait
    for t in ds272 ds333; do tclsh bench/shifters.tcl -src $t -reuse 1 $LS; done
    tclsh bench/shifters.tcl -src bench/shifter_drafts -reuse 1 $DR

Bench (`bench/shifters.tcl`, its header states it in full): VPWR = VPB = 1.80 V (tt) / 1.60 V (ss),
A from an ideal source 0..VDDL (50 ps edges; `-drive inv` puts an inv_1 on VDDL in front, which
measures the driving domain as much as the shifter), X loaded with 9 fF. Sweep: one ngspice
session per cell and corner loads the models once and steps VDDL 1.20, 1.00, 0.90, 0.80, then
0.70 V down to 0.25 V in 50 mV steps with `alter`; the half period is 10 ns at and above 0.70 V and
10 ns x 10^((0.70 - VDDL) / 0.10) below it (0.25 V: 316 us). Full swing means X >= 90 % of VPWR at
the end of both high halves and <= 10 % at the end of both low halves. Corners: tt 1.80 V 25 C,
ss 1.60 V 100 C, ss_cold 1.60 V -40 C.

The thesis' 45 nm figures (4.106 ns and 12.78 nW at 0.4 V, 1 MHz) are context only.

In short (extracted, both rows alike): ls_vbuf_lh_1 keeps its pre-layout limits, full swing down to
0.25 V at tt and ss 100 C and to 0.80 V at ss -40 C; at VDDL 1.2 V, tt, it is slower than its draft
(tpLH / tpHL 231 / 376 ps against 165 / 246 ps: the wiring and the diffusion of the 20-site layout)
and still inside the kit lsbuf's 296 / 490 ps. With A low it draws 0.87 nA from VPWR at tt (the off
standard-Vt PMOS; `make reports/vs_kit.md` gives 873 pA from VPWR+VPB; both 1.8 nA and 874 pA at the
benches' former gmin, ngspice's default here, 1e-15 there). The model check of `make check` proves the manifests' range with a 10 ns cycle
(`checks/sim_vs_model.sh`, 5 ns half period) at tt, ss 100 C and ss -40 C: 0.80 V for both vbuf
cells (0.70 V passes at tt and ss 100 C, but at ss -40 C that cycle needs 0.80 V; 0.75 V fails).

## After extraction, ds272

<!-- made by: tclsh bench/shifters.tcl -src ds272 -drive ideal -corners "tt ss ss_cold" -what "sweep temp power static hold" ls_conv_lh_1 ls_conv_lvt_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2 ls_vbuf_lvt_lh_1 ls_vbuf_lvt_lh_2 ls_vbuf_ntv_lh_1 ls_rcc_lh_1 ls_rcc_lvt_lh_1 ls_dcl_lh_1 ls_dcl_lvt_lh_1 -->

#### Lowest VDDL with full swing (X >= 90 % / <= 10 % of VDDH within the half period hp), netlist: ds272

| cell | tt | ss | ss_cold |
|---|---|---|---|
| ls_conv_lh_1 | 1.00 | 1.00 | 1.20 |
| ls_conv_lvt_lh_1 | 1.00 | 1.00 | 1.00 |
| ls_vbuf_lh_1 | 0.25 | 0.25 | 0.80 |
| ls_vbuf_lh_2 | 0.25 | 0.25 | 0.80 |
| ls_vbuf_lvt_lh_1 | 0.25 | 0.25 | 0.35 |
| ls_vbuf_lvt_lh_2 | 0.25 | 0.25 | 0.40 |
| ls_vbuf_ntv_lh_1 | 0.25 | 0.25 | 0.60 |
| ls_rcc_lh_1 | 0.80 | 0.30 | 1.00 |
| ls_rcc_lvt_lh_1 | 0.25 | 0.25 | 0.45 |
| ls_dcl_lh_1 | 0.80 | 0.80 | 1.00 |
| ls_dcl_lvt_lh_1 | 0.30 | 0.25 | 0.80 |

#### Sweep detail: tpLH / tpHL in ns at each VDDL (x: no full swing within hp)

| cell | corner | 1.20 | 1.00 | 0.90 | 0.80 | 0.70 | 0.65 | 0.60 | 0.55 | 0.50 | 0.45 | 0.40 | 0.35 | 0.30 | 0.25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_conv_lh_1 | tt | 0.2502 / 0.7039 | 1.045 / 1.668 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lh_1 | ss | 0.3183 / 0.904 | 0.9838 / 1.642 | x | x | x | x | x | x | x | x | x | x | x | 1.674e+05 / 1.44e+05 |
| ls_conv_lh_1 | ss_cold | 0.3575 / 1.294 | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | tt | 0.4339 / 0.9462 | 3.969 / 3.387 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | ss | 0.5632 / 1.317 | 2.361 / 2.775 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | ss_cold | 0.4724 / 1.273 | 2.135 / 2.25 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lh_1 | tt | 0.2312 / 0.3739 | 0.34 / 0.4532 | 0.4873 / 0.5934 | 0.8612 / 1.053 | 1.853 / 3.182 | 4.549 / 6.23 | 12.19 / 14.38 | 37.3 / 37.73 | 124.2 / 107.2 | 430.6 / 314.7 | 1518 / 928.8 | 5375 / 2770 | 1.896e+04 / 1.038e+04 | 6.658e+04 / 4.467e+04 |
| ls_vbuf_lh_1 | ss | 0.3123 / 0.5492 | 0.443 / 0.6444 | 0.6238 / 0.808 | 1.057 / 1.347 | 1.935 / 3.614 | 4.249 / 5.962 | 9.303 / 11.08 | 21.99 / 22.6 | 55.99 / 49.1 | 148.9 / 110.9 | 400.8 / 261.8 | 1057 / 739.9 | 2786 / 4117 | 7101 / 1.424e+04 |
| ls_vbuf_lh_1 | ss_cold | 0.3212 / 0.6364 | 0.5196 / 0.8037 | 0.9329 / 1.282 | 2.308 / 4.19 | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lh_2 | tt | 0.2318 / 0.4192 | 0.3605 / 0.4982 | 0.5291 / 0.642 | 0.9633 / 1.137 | 2.22 / 3.459 | 5.56 / 6.716 | 15.32 / 15.44 | 47.43 / 40.5 | 158.7 / 115.6 | 552.6 / 343.4 | 1959 / 1034 | 7002 / 3275 | 2.506e+04 / 1.387e+04 | 8.994e+04 / 5.514e+04 |
| ls_vbuf_lh_2 | ss | 0.3118 / 0.6167 | 0.4686 / 0.7126 | 0.6742 / 0.8803 | 1.165 / 1.45 | 2.218 / 3.93 | 4.954 / 6.425 | 11.09 / 11.9 | 26.6 / 24.27 | 68.4 / 52.94 | 183.4 / 120.5 | 497.1 / 288.7 | 1334 / 933.4 | 3576 / 4724 | 9530 / 1.725e+04 |
| ls_vbuf_lh_2 | ss_cold | 0.3111 / 0.7407 | 0.5513 / 0.9072 | 1.03 / 1.403 | 2.592 / 4.508 | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lvt_lh_1 | tt | 0.3204 / 0.6149 | 0.4527 / 0.6937 | 0.5905 / 0.7903 | 0.856 / 1.007 | 1.493 / 1.652 | 2.384 / 2.286 | 4.404 / 3.701 | 9.76 / 7.09 | 25.71 / 16.19 | 78.06 / 42.57 | 257.5 / 126.5 | 923.2 / 404.7 | 3476 / 1359 | 1.317e+04 / 4854 |
| ls_vbuf_lvt_lh_1 | ss | 0.4356 / 0.9211 | 0.5907 / 1.01 | 0.7513 / 1.118 | 1.049 / 1.358 | 1.706 / 2.047 | 2.576 / 2.633 | 4.316 / 3.871 | 8.273 / 6.492 | 17.93 / 12.38 | 43.95 / 26.53 | 113.3 / 61.6 | 303.9 / 153.6 | 833.8 / 417.2 | 2332 / 1434 |
| ls_vbuf_lvt_lh_1 | ss_cold | 0.3938 / 1.067 | 0.5643 / 1.159 | 0.7861 / 1.301 | 1.333 / 1.72 | 3.175 / 3.735 | 6.568 / 6.696 | 16.18 / 15.45 | 48.57 / 44.74 | 180.2 / 159.3 | 810.8 / 697.7 | 3923 / 3660 | 1.339e+04 / 2.074e+04 | x | x |
| ls_vbuf_lvt_lh_2 | tt | 0.3297 / 0.7143 | 0.4869 / 0.7925 | 0.651 / 0.8908 | 0.9723 / 1.112 | 1.776 / 1.789 | 2.901 / 2.451 | 5.467 / 3.943 | 12.28 / 7.519 | 32.81 / 16.97 | 99.1 / 44.79 | 329.5 / 132.6 | 1191 / 427.3 | 4512 / 1445 | 1.74e+04 / 5276 |
| ls_vbuf_lvt_lh_2 | ss | 0.4445 / 1.074 | 0.6261 / 1.163 | 0.8144 / 1.273 | 1.166 / 1.517 | 1.963 / 2.231 | 3.02 / 2.831 | 5.152 / 4.141 | 10.04 / 6.917 | 22.09 / 13.14 | 54.48 / 27.95 | 142.4 / 64.92 | 384.9 / 163 | 1074 / 464.7 | 3069 / 1709 |
| ls_vbuf_lvt_lh_2 | ss_cold | 0.3913 / 1.282 | 0.5948 / 1.374 | 0.8601 / 1.518 | 1.508 / 1.94 | 3.71 / 4.025 | 7.946 / 7.118 | 20.04 / 16.24 | 61.53 / 46.65 | 233 / 165.8 | 1064 / 734.2 | 5097 / 3831 | x | x | x |
| ls_vbuf_ntv_lh_1 | tt | 0.2055 / 0.3826 | 0.2495 / 0.423 | 0.3211 / 0.4909 | 0.5399 / 0.7226 | 1.323 / 1.601 | 2.673 / 2.832 | 6.275 / 5.92 | 17.19 / 14.57 | 54.58 / 41.67 | 195 / 131.1 | 736.2 / 430.1 | 2792 / 1495 | 1.039e+04 / 5565 | 3.786e+04 / 2.032e+04 |
| ls_vbuf_ntv_lh_1 | ss | 0.2841 / 0.5629 | 0.3332 / 0.6048 | 0.4035 / 0.6733 | 0.6229 / 0.8914 | 1.321 / 1.794 | 2.376 / 2.937 | 4.747 / 5.337 | 10.5 / 10.6 | 25.36 / 22.7 | 66.73 / 51.91 | 178.9 / 128.1 | 490.3 / 337 | 1328 / 1191 | 3553 / 3934 |
| ls_vbuf_ntv_lh_1 | ss_cold | 0.3021 / 0.6698 | 0.3696 / 0.7332 | 0.5588 / 0.8986 | 1.463 / 1.847 | 3.884 / 6.477 | 11.33 / 17.18 | 34.9 / 54.43 | x | x | x | x | x | x | x |
| ls_rcc_lh_1 | tt | 0.1832 / 0.6401 | 0.3182 / 1.162 | 0.6481 / 1.978 | 1.8 / 4.448 | x | 10.92 / 27.62 | 48.78 / 56.37 | 159.7 / 118.5 | 531.1 / 255.1 | 1820 / 558.1 | 6395 / 1208 | 2.317e+04 / 2456 | x | x |
| ls_rcc_lh_1 | ss | 0.211 / 0.8285 | 0.3406 / 1.272 | 0.6159 / 1.861 | 1.727 / 3.274 | 5.209 / 7.308 | 13.85 / 13.18 | 33.23 / 25.54 | 82.88 / 52.16 | 214 / 111 | 567 / 242.7 | 1523 / 528.8 | 4170 / 1132 | 1.208e+04 / 1791 | x |
| ls_rcc_lh_1 | ss_cold | 0.2439 / 1.147 | 0.4122 / 4.714 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_rcc_lvt_lh_1 | tt | 0.2435 / 0.6814 | 0.3662 / 0.9337 | 0.5565 / 1.181 | 1.024 / 1.618 | 2.249 / 2.524 | 3.988 / 3.579 | 8.118 / 5.643 | 19.37 / 10.3 | 53.19 / 22.61 | 161.7 / 59.08 | 537 / 173.8 | 1937 / 550.3 | 7472 / 1789 | 3.417e+04 / 3722 |
| ls_rcc_lvt_lh_1 | ss | 0.2905 / 0.9934 | 0.415 / 1.301 | 0.5797 / 1.599 | 1.037 / 2.118 | 2.25 / 3.155 | 3.864 / 4.36 | 7.276 / 6.563 | 15.33 / 11.06 | 35.8 / 21.2 | 89.75 / 45.64 | 235.2 / 104.2 | 636.7 / 249.1 | 1803 / 610.1 | 5370 / 1488 |
| ls_rcc_lvt_lh_1 | ss_cold | 0.2806 / 0.8951 | 0.3806 / 1.347 | 0.5181 / 1.87 | 0.9157 / 2.989 | 2.645 / 6.143 | 7.344 / 10.84 | 26.91 / 24.02 | 104.1 / 66.81 | 419.7 / 212.1 | 1935 / 769.8 | x | x | x | x |
| ls_dcl_lh_1 | tt | 0.2405 / 0.5518 | 0.5045 / 1.04 | 0.9579 / 1.776 | 2.446 / 3.826 | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lh_1 | ss | 0.275 / 0.6573 | 0.5326 / 1.066 | 0.9973 / 1.579 | 2.424 / 2.674 | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lh_1 | ss_cold | 0.2884 / 1.056 | 0.7301 / 4.549 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lvt_lh_1 | tt | 0.3397 / 0.8732 | 0.5866 / 1.193 | 0.9736 / 1.567 | 1.975 / 2.479 | 5.756 / 6.016 | 13.01 / 12.89 | 32.98 / 31.4 | 85.98 / 75.77 | 211.4 / 167 | 490.3 / 340.3 | 1148 / 670.4 | 2976 / 1333 | 9523 / 2737 | x |
| ls_dcl_lvt_lh_1 | ss | 0.4006 / 1.188 | 0.6262 / 1.527 | 0.9455 / 1.886 | 1.712 / 2.599 | 3.744 / 4.351 | 6.506 / 6.509 | 12.14 / 10.58 | 24.36 / 18.27 | 51.88 / 32.72 | 116.9 / 59.99 | 282.9 / 111.3 | 763.5 / 208 | 2602 / 389.6 | 1.986e+04 / 667 |
| ls_dcl_lvt_lh_1 | ss_cold | 0.3543 / 1.21 | 0.556 / 1.698 | 0.91 / 2.383 | 2.587 / 4.425 | x | x | x | x | x | x | x | x | x | x |

#### Delay versus temperature, tt (VDDH 1.80 V), tpLH / tpHL in ns

| cell | VDDL | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | 0.4 | x | x | x | x | 33.01 / 8547 |
| ls_conv_lh_1 | 0.6 | x | x | x | x | x |
| ls_conv_lh_1 | 1.2 | 0.2542 / 0.8199 | 0.252 / 0.7391 | 0.2502 / 0.7039 | 0.2486 / 0.6457 | 0.245 / 0.6205 |
| ls_conv_lvt_lh_1 | 0.4 | x | x | x | x | 6.12 / 8810 |
| ls_conv_lvt_lh_1 | 0.6 | x | x | x | x | x |
| ls_conv_lvt_lh_1 | 1.2 | 0.3678 / 0.8757 | 0.4076 / 0.9179 | 0.4339 / 0.9462 | 0.4988 / 1.017 | 0.5409 / 1.062 |
| ls_vbuf_lh_1 | 0.4 | x | 3272 / 3089 | 1518 / 928.8 | 263.6 / 142.5 | 101.5 / 64.28 |
| ls_vbuf_lh_1 | 0.6 | 10.63 / 56.19 | 17.99 / 24.85 | 12.19 / 14.38 | 5.84 / 5.652 | 4.127 / 3.652 |
| ls_vbuf_lh_1 | 1.2 | 0.2277 / 0.3854 | 0.2293 / 0.3786 | 0.2312 / 0.3739 | 0.2341 / 0.3663 | 0.2362 / 0.3611 |
| ls_vbuf_lh_2 | 0.4 | x | 4425 / 4520 | 1959 / 1034 | 331.5 / 156.3 | 128.6 / 73.76 |
| ls_vbuf_lh_2 | 0.6 | 24.84 / 73.13 | 22.7 / 26.8 | 15.32 / 15.44 | 7.107 / 6.089 | 4.938 / 3.953 |
| ls_vbuf_lh_2 | 1.2 | 0.2253 / 0.4375 | 0.2297 / 0.4256 | 0.2318 / 0.4192 | 0.2364 / 0.4058 | 0.2393 / 0.399 |
| ls_vbuf_lvt_lh_1 | 0.4 | 1718 / 990.3 | 476.6 / 246.5 | 257.5 / 126.5 | 81.91 / 38.55 | 44.58 / 22.42 |
| ls_vbuf_lvt_lh_1 | 0.6 | 8.096 / 7.035 | 5.32 / 4.526 | 4.404 / 3.701 | 3.207 / 2.613 | 2.756 / 2.216 |
| ls_vbuf_lvt_lh_1 | 1.2 | 0.2967 / 0.6173 | 0.3118 / 0.6165 | 0.3204 / 0.6149 | 0.3391 / 0.6131 | 0.3506 / 0.6122 |
| ls_vbuf_lvt_lh_2 | 0.4 | 2255 / 1036 | 616.1 / 258.1 | 329.5 / 132.6 | 103.9 / 40.9 | 56.87 / 23.92 |
| ls_vbuf_lvt_lh_2 | 0.6 | 10.28 / 7.413 | 6.651 / 4.806 | 5.467 / 3.943 | 3.91 / 2.808 | 3.333 / 2.39 |
| ls_vbuf_lvt_lh_2 | 1.2 | 0.3018 / 0.7247 | 0.3196 / 0.7182 | 0.3297 / 0.7143 | 0.3518 / 0.7074 | 0.3652 / 0.7047 |
| ls_vbuf_ntv_lh_1 | 0.4 | x | 1896 / 1104 | 736.2 / 430.1 | 125.6 / 74.76 | 50.69 / 33.55 |
| ls_vbuf_ntv_lh_1 | 0.6 | 23.95 / 17.86 | 9.703 / 8.35 | 6.275 / 5.92 | 2.964 / 3.039 | 2.095 / 2.148 |
| ls_vbuf_ntv_lh_1 | 1.2 | 0.2054 / 0.3975 | 0.2056 / 0.3881 | 0.2055 / 0.3826 | 0.2056 / 0.3718 | 0.2061 / 0.3656 |
| ls_rcc_lh_1 | 0.4 | x | x | 6395 / 1208 | 1008 / 271.8 | 390.8 / 102.7 |
| ls_rcc_lh_1 | 0.6 | x | x | 48.78 / 56.37 | 20.85 / 13.83 | 13.44 / 8.008 |
| ls_rcc_lh_1 | 1.2 | 0.1882 / 0.7539 | 0.1844 / 0.6725 | 0.1832 / 0.6401 | 0.1812 / 0.5972 | 0.1828 / 0.5835 |
| ls_rcc_lvt_lh_1 | 0.4 | 3918 / 994.7 | 1023 / 306.8 | 537 / 173.8 | 165.9 / 57.69 | 91.22 / 32.54 |
| ls_rcc_lvt_lh_1 | 0.6 | 16.37 / 9.607 | 10.01 / 6.628 | 8.118 / 5.643 | 5.812 / 4.323 | 5.028 / 3.821 |
| ls_rcc_lvt_lh_1 | 1.2 | 0.2304 / 0.6326 | 0.2374 / 0.6642 | 0.2435 / 0.6814 | 0.2626 / 0.7217 | 0.2796 / 0.7481 |
| ls_dcl_lh_1 | 0.4 | x | x | x | x | x |
| ls_dcl_lh_1 | 0.6 | x | x | x | x | x |
| ls_dcl_lh_1 | 1.2 | 0.2397 / 0.6828 | 0.2401 / 0.5918 | 0.2405 / 0.5518 | 0.2415 / 0.487 | 0.2386 / 0.4592 |
| ls_dcl_lvt_lh_1 | 0.4 | x | 2894 / 1814 | 1148 / 670.4 | 229.8 / 105 | 112.4 / 41.52 |
| ls_dcl_lvt_lh_1 | 0.6 | x | 60.03 / 70.94 | 32.98 / 31.4 | 11 / 9.19 | 7.448 / 5.84 |
| ls_dcl_lvt_lh_1 | 1.2 | 0.3056 / 0.8351 | 0.3275 / 0.8602 | 0.3397 / 0.8732 | 0.3672 / 0.8931 | 0.3832 / 0.899 |

#### Energy and power at VDDL 0.4 V, 1 MHz, tt 25 C (thesis, 45 nm, as context: 4.106 ns, 12.78 nW)

| cell | energy per cycle (fJ) | average power (nW) | tpLH (ns) | tpHL (ns) |
|---|---|---|---|---|
| ls_conv_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_conv_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lh_2 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lvt_lh_1 | 3132 | 3132 | 204.4 | 153.1 |
| ls_vbuf_lvt_lh_2 | 1.031e+04 | 1.031e+04 | 268.2 | 178.8 |
| ls_vbuf_ntv_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rcc_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rcc_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_dcl_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_dcl_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |

#### Static current (pA) from VPWR and from VDDL, A held low (A=0) and high (A=1)

| cell | corner | VDDL | VPWR A=0 | VPWR A=1 | VDDL A=0 | VDDL A=1 |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | tt | 1.2 | 4.281 | 2.89 | 0.06337 | 6.276 |
| ls_conv_lh_1 | tt | 0.4 | 6.008e+06 | 3542 | 0.006771 | 2.544 |
| ls_conv_lh_1 | ss | 1.2 | 42.53 | 44.27 | 3.253 | 95.28 |
| ls_conv_lh_1 | ss | 0.4 | 42.52 | 44.35 | 2.06 | 55.97 |
| ls_conv_lvt_lh_1 | tt | 1.2 | 4.573 | 3.183 | 0.3503 | 2178 |
| ls_conv_lvt_lh_1 | tt | 0.4 | 1.559e+06 | 3.423e+04 | 0.2503 | 928.3 |
| ls_conv_lvt_lh_1 | ss | 1.2 | 48.23 | 49.98 | 9.142 | 3993 |
| ls_conv_lvt_lh_1 | ss | 0.4 | 48.23 | 50.3 | 7.643 | 1963 |
| ls_vbuf_lh_1 | tt | 1.2 | 873.2 | 3.221 | 4.708e-08 | -2.397e-07 |
| ls_vbuf_lh_1 | tt | 0.4 | 760 | 6.444 | -8.239e-08 | -6.302e-07 |
| ls_vbuf_lh_1 | ss | 1.2 | 5663 | 64.44 | 4.105e-08 | -4.112e-07 |
| ls_vbuf_lh_1 | ss | 0.4 | 4807 | 94.9 | -9.061e-07 | -3.044e-07 |
| ls_vbuf_lh_2 | tt | 1.2 | 1153 | 3.334 | 3.599e-08 | -9.927e-07 |
| ls_vbuf_lh_2 | tt | 0.4 | 1040 | 6.558 | 8.725e-07 | -1.128e-06 |
| ls_vbuf_lh_2 | ss | 1.2 | 7425 | 66.92 | -3.005e-09 | -4.78e-07 |
| ls_vbuf_lh_2 | ss | 0.4 | 6569 | 97.43 | -2.895e-07 | 1.997e-08 |
| ls_vbuf_lvt_lh_1 | tt | 1.2 | 911.1 | 12.75 | 2.285e-08 | 9.773e-08 |
| ls_vbuf_lvt_lh_1 | tt | 0.4 | 909.8 | 12.94 | -8.648e-10 | 7.25e-08 |
| ls_vbuf_lvt_lh_1 | ss | 1.2 | 5856 | 112.4 | 1.819e-08 | 2.503e-07 |
| ls_vbuf_lvt_lh_1 | ss | 0.4 | 5837 | 132.3 | -5.082e-08 | 9.305e-08 |
| ls_vbuf_lvt_lh_2 | tt | 1.2 | 1191 | 12.86 | 1.305e-08 | -7.35e-09 |
| ls_vbuf_lvt_lh_2 | tt | 0.4 | 1190 | 13.05 | 3.35e-10 | 2.007e-07 |
| ls_vbuf_lvt_lh_2 | ss | 1.2 | 7618 | 114.9 | 1.032e-08 | 2.844e-07 |
| ls_vbuf_lvt_lh_2 | ss | 0.4 | 7599 | 134.8 | -1.254e-08 | -3.383e-08 |
| ls_vbuf_ntv_lh_1 | tt | 1.2 | 578.6 | 12.85 | 4.064e-08 | -4.672e-07 |
| ls_vbuf_ntv_lh_1 | tt | 0.4 | 575.2 | 12.89 | 1.286e-07 | 1.258e-06 |
| ls_vbuf_ntv_lh_1 | ss | 1.2 | 3829 | 129.4 | 1.692e-09 | -1.994e-07 |
| ls_vbuf_ntv_lh_1 | ss | 0.4 | 3806 | 131.4 | 1.508e-07 | -8.241e-08 |
| ls_rcc_lh_1 | tt | 1.2 | 349.1 | 305.9 | 0.06336 | 6.276 |
| ls_rcc_lh_1 | tt | 0.4 | 348.6 | 332.5 | 0.02106 | 2.54 |
| ls_rcc_lh_1 | ss | 1.2 | 2433 | 866.6 | 3.253 | 95.28 |
| ls_rcc_lh_1 | ss | 0.4 | 2435 | 927.9 | 2.06 | 55.97 |
| ls_rcc_lvt_lh_1 | tt | 1.2 | 372.1 | 330.2 | 0.3503 | 2178 |
| ls_rcc_lvt_lh_1 | tt | 0.4 | 372.1 | 332.4 | 0.2733 | 928.3 |
| ls_rcc_lvt_lh_1 | ss | 1.2 | 2504 | 896.8 | 9.142 | 3993 |
| ls_rcc_lvt_lh_1 | ss | 0.4 | 2513 | 914.3 | 7.643 | 1963 |
| ls_dcl_lh_1 | tt | 1.2 | 2.749e+04 | 1.025e+04 | 0.06197 | 6.276 |
| ls_dcl_lh_1 | tt | 0.4 | 3.058e+04 | 4.352e+07 | 0.03162 | 2.543 |
| ls_dcl_lh_1 | ss | 1.2 | 1.519e+05 | 5.906e+04 | 3.253 | 95.28 |
| ls_dcl_lh_1 | ss | 0.4 | 1.438e+05 | 4.333e+06 | 2.06 | 55.97 |
| ls_dcl_lvt_lh_1 | tt | 1.2 | 4.114e+04 | 164.4 | 0.3503 | 2178 |
| ls_dcl_lvt_lh_1 | tt | 0.4 | 4.114e+04 | 168.6 | 0.2733 | 928.3 |
| ls_dcl_lvt_lh_1 | ss | 1.2 | 1.729e+05 | 4889 | 9.142 | 3993 |
| ls_dcl_lvt_lh_1 | ss | 0.4 | 1.73e+05 | 5034 | 7.643 | 1963 |

Static currents re-measured at the leakage gmin of sim/sim.tcl (1e-17 S, issue 26; the section's other tables hold no leakage figure): `tclsh bench/shifters.tcl -src ds272 -what static $LS`.

#### Hold: X 1 ms and 2 ms after the last edge, A static (V)

| cell | corner | VDDL | A=1: X at 1 / 2 ms | A=0: X at 1 / 2 ms | holds 1 ms |
|---|---|---|---|---|---|
| ls_conv_lh_1 | ss | 1.2 | 1.6 / 1.6 | 9.19e-09 / 9.19e-09 | yes |
| ls_conv_lh_1 | ss | 0.4 | 1.6 / 1.6 | 9.19e-09 / 9.19e-09 | yes |
| ls_conv_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.782e-09 / 2.782e-09 | yes |
| ls_conv_lh_1 | ss_cold | 0.4 | 2.788e-09 / 2.785e-09 | 2.782e-09 / 2.782e-09 | NO |
| ls_conv_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 9.19e-09 / 9.19e-09 | yes |
| ls_conv_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 9.19e-09 / 9.19e-09 | yes |
| ls_conv_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.782e-09 / 2.782e-09 | yes |
| ls_conv_lvt_lh_1 | ss_cold | 0.4 | 2.788e-09 / 2.785e-09 | 2.782e-09 / 2.782e-09 | NO |
| ls_vbuf_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.738e-09 / 2.738e-09 | yes |
| ls_vbuf_lh_2 | ss | 1.2 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lh_2 | ss | 0.4 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lh_2 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lh_2 | ss_cold | 0.4 | 1.6 / 1.6 | 2.738e-09 / 2.738e-09 | yes |
| ls_vbuf_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lvt_lh_2 | ss | 1.2 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lvt_lh_2 | ss | 0.4 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lvt_lh_2 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lvt_lh_2 | ss_cold | 0.4 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_ntv_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_ntv_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_ntv_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_ntv_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_rcc_lh_1 | ss | 1.2 | 1.6 / 1.6 | 7.055e-06 / 7.055e-06 | yes |
| ls_rcc_lh_1 | ss | 0.4 | 1.6 / 1.6 | 7.055e-06 / 7.055e-06 | yes |
| ls_rcc_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.816e-08 / 6.811e-08 | yes |
| ls_rcc_lh_1 | ss_cold | 0.4 | 1.585 / 1.599 | 8.123e-08 / 6.88e-08 | yes |
| ls_rcc_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 7.242e-06 / 7.242e-06 | yes |
| ls_rcc_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 7.242e-06 / 7.242e-06 | yes |
| ls_rcc_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.818e-08 / 6.813e-08 | yes |
| ls_rcc_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 6.818e-08 / 6.813e-08 | yes |
| ls_dcl_lh_1 | ss | 1.2 | 1.6 / 1.6 | 0.0003694 / 0.0003694 | yes |
| ls_dcl_lh_1 | ss | 0.4 | 0.008722 / 0.008722 | 0.0003694 / 0.0003694 | NO |
| ls_dcl_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.946e-06 / 6.946e-06 | yes |
| ls_dcl_lh_1 | ss_cold | 0.4 | 1.742e-05 / 1.742e-05 | 6.985e-06 / 6.985e-06 | NO |
| ls_dcl_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 0.0004378 / 0.0004378 | yes |
| ls_dcl_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 0.0004379 / 0.0004379 | yes |
| ls_dcl_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.946e-06 / 6.946e-06 | yes |
| ls_dcl_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 6.946e-06 / 6.946e-06 | yes |

## After extraction, ds333

<!-- made by: tclsh bench/shifters.tcl -src ds333 -drive ideal -corners "tt ss ss_cold" -what "sweep temp power static hold" ls_conv_lh_1 ls_conv_lvt_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2 ls_vbuf_lvt_lh_1 ls_vbuf_lvt_lh_2 ls_vbuf_ntv_lh_1 ls_rcc_lh_1 ls_rcc_lvt_lh_1 ls_dcl_lh_1 ls_dcl_lvt_lh_1 -->

#### Lowest VDDL with full swing (X >= 90 % / <= 10 % of VDDH within the half period hp), netlist: ds333

| cell | tt | ss | ss_cold |
|---|---|---|---|
| ls_conv_lh_1 | 0.90 | 0.90 | 1.00 |
| ls_conv_lvt_lh_1 | 1.00 | 1.00 | 1.00 |
| ls_vbuf_lh_1 | 0.25 | 0.25 | 0.80 |
| ls_vbuf_lh_2 | 0.25 | 0.25 | 0.80 |
| ls_vbuf_lvt_lh_1 | 0.25 | 0.25 | 0.35 |
| ls_vbuf_lvt_lh_2 | 0.25 | 0.25 | 0.40 |
| ls_vbuf_ntv_lh_1 | 0.25 | 0.25 | 0.60 |
| ls_rcc_lh_1 | 0.80 | 0.30 | 1.00 |
| ls_rcc_lvt_lh_1 | 0.25 | 0.25 | 0.45 |
| ls_dcl_lh_1 | 0.80 | 0.80 | 1.00 |
| ls_dcl_lvt_lh_1 | 0.30 | 0.25 | 0.80 |

#### Sweep detail: tpLH / tpHL in ns at each VDDL (x: no full swing within hp)

| cell | corner | 1.20 | 1.00 | 0.90 | 0.80 | 0.70 | 0.65 | 0.60 | 0.55 | 0.50 | 0.45 | 0.40 | 0.35 | 0.30 | 0.25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_conv_lh_1 | tt | 0.1616 / 0.5933 | 0.268 / 1.002 | 0.5911 / 1.842 | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lh_1 | ss | 0.2082 / 0.8 | 0.3581 / 1.191 | 0.9108 / 2.008 | x | x | x | x | x | x | x | x | x | x | 2572 / 1.765e+05 |
| ls_conv_lh_1 | ss_cold | 0.2214 / 1.139 | 0.4257 / 3.811 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | tt | 0.3777 / 0.9207 | 3.873 / 3.283 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | ss | 0.4511 / 1.287 | 2.181 / 2.708 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | ss_cold | 0.3705 / 1.244 | 1.764 / 2.194 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lh_1 | tt | 0.2345 / 0.3818 | 0.3462 / 0.4615 | 0.4956 / 0.6051 | 0.8746 / 1.084 | 1.889 / 3.28 | 4.62 / 6.419 | 12.42 / 14.82 | 38.06 / 38.89 | 126.8 / 110.5 | 439.9 / 324.6 | 1551 / 957 | 5491 / 2835 | 1.938e+04 / 9858 | 6.81e+04 / 4.467e+04 |
| ls_vbuf_lh_1 | ss | 0.3168 / 0.5593 | 0.4512 / 0.6575 | 0.6346 / 0.8264 | 1.076 / 1.383 | 1.973 / 3.732 | 4.33 / 6.149 | 9.48 / 11.42 | 22.43 / 23.3 | 57.18 / 50.63 | 152.1 / 114.4 | 409.7 / 269.7 | 1081 / 731.6 | 2848 / 4086 | 7275 / 1.434e+04 |
| ls_vbuf_lh_1 | ss_cold | 0.326 / 0.6494 | 0.5268 / 0.8182 | 0.9488 / 1.315 | 2.351 / 4.324 | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lh_2 | tt | 0.2352 / 0.4252 | 0.366 / 0.5083 | 0.5379 / 0.6564 | 0.9803 / 1.166 | 2.266 / 3.566 | 5.663 / 6.919 | 15.61 / 15.9 | 48.35 / 41.73 | 161.9 / 119.2 | 564 / 353.7 | 2000 / 1062 | 7148 / 3299 | 2.559e+04 / 1.346e+04 | 9.189e+04 / 5.54e+04 |
| ls_vbuf_lh_2 | ss | 0.3165 / 0.6275 | 0.4755 / 0.7264 | 0.6855 / 0.8998 | 1.186 / 1.488 | 2.262 / 4.059 | 5.035 / 6.626 | 11.3 / 12.26 | 27.12 / 25 | 69.8 / 54.5 | 187.1 / 124 | 507.9 / 296.9 | 1364 / 874.7 | 3651 / 4708 | 9750 / 1.729e+04 |
| ls_vbuf_lh_2 | ss_cold | 0.3159 / 0.7539 | 0.5581 / 0.9257 | 1.049 / 1.438 | 2.635 / 4.648 | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lvt_lh_1 | tt | 0.3252 / 0.627 | 0.4603 / 0.7087 | 0.6007 / 0.8088 | 0.871 / 1.034 | 1.52 / 1.7 | 2.426 / 2.355 | 4.494 / 3.807 | 9.947 / 7.301 | 26.29 / 16.66 | 79.95 / 43.93 | 265 / 130 | 945.6 / 415.7 | 3558 / 1392 | 1.348e+04 / 4929 |
| ls_vbuf_lvt_lh_1 | ss | 0.4431 / 0.9391 | 0.6009 / 1.031 | 0.7643 / 1.145 | 1.068 / 1.393 | 1.736 / 2.109 | 2.623 / 2.707 | 4.399 / 3.984 | 8.466 / 6.694 | 18.45 / 12.77 | 44.81 / 27.33 | 116 / 63.38 | 310.8 / 157.7 | 854.6 / 427.1 | 2387 / 1426 |
| ls_vbuf_lvt_lh_1 | ss_cold | 0.3998 / 1.087 | 0.5736 / 1.184 | 0.7995 / 1.332 | 1.356 / 1.767 | 3.226 / 3.858 | 6.691 / 6.917 | 16.5 / 15.95 | 49.57 / 46.18 | 184.2 / 164.4 | 828 / 720.9 | 3993 / 3789 | 1.392e+04 / 2.156e+04 | x | x |
| ls_vbuf_lvt_lh_2 | tt | 0.3352 / 0.7284 | 0.4951 / 0.8095 | 0.6623 / 0.9107 | 0.9894 / 1.141 | 1.809 / 1.841 | 2.955 / 2.522 | 5.57 / 4.054 | 12.52 / 7.726 | 33.51 / 17.48 | 101.6 / 46.05 | 337 / 136.2 | 1212 / 439 | 4615 / 1481 | 1.78e+04 / 5338 |
| ls_vbuf_lvt_lh_2 | ss | 0.4523 / 1.094 | 0.637 / 1.187 | 0.8289 / 1.301 | 1.186 / 1.555 | 1.999 / 2.298 | 3.077 / 2.914 | 5.248 / 4.26 | 10.23 / 7.117 | 22.72 / 13.52 | 55.88 / 28.78 | 145.7 / 66.8 | 393.4 / 167.2 | 1099 / 470.5 | 3134 / 1653 |
| ls_vbuf_lvt_lh_2 | ss_cold | 0.398 / 1.307 | 0.6052 / 1.402 | 0.8755 / 1.553 | 1.535 / 1.993 | 3.77 / 4.159 | 8.098 / 7.355 | 20.45 / 16.76 | 62.8 / 48.15 | 238.1 / 171.2 | 1086 / 759.2 | 5207 / 3960 | x | x | x |
| ls_vbuf_ntv_lh_1 | tt | 0.2082 / 0.3866 | 0.2526 / 0.4289 | 0.3257 / 0.4985 | 0.5488 / 0.7377 | 1.346 / 1.648 | 2.716 / 2.924 | 6.387 / 6.124 | 17.52 / 15.1 | 55.77 / 43.11 | 199.5 / 134.7 | 752.5 / 438.6 | 2852 / 1504 | 1.06e+04 / 5520 | 3.859e+04 / 2.031e+04 |
| ls_vbuf_ntv_lh_1 | ss | 0.288 / 0.5694 | 0.3379 / 0.6116 | 0.4093 / 0.6837 | 0.6329 / 0.9086 | 1.344 / 1.837 | 2.417 / 3.009 | 4.834 / 5.47 | 10.69 / 10.86 | 25.87 / 23.28 | 67.97 / 53.3 | 183.3 / 129.7 | 504.8 / 338.9 | 1358 / 1164 | 3628 / 3912 |
| ls_vbuf_ntv_lh_1 | ss_cold | 0.3063 / 0.6772 | 0.3766 / 0.743 | 0.5679 / 0.9141 | 1.486 / 1.894 | 3.906 / 6.713 | 11.25 / 17.49 | 34.81 / 55.73 | x | x | x | x | x | x | x |
| ls_rcc_lh_1 | tt | 0.1852 / 0.6382 | 0.3219 / 1.155 | 0.652 / 1.964 | 1.81 / 4.413 | x | 11.14 / 27.42 | 49.13 / 56.02 | 160.9 / 118 | 535 / 254.3 | 1831 / 557.4 | 6427 / 1209 | 2.324e+04 / 2468 | x | x |
| ls_rcc_lh_1 | ss | 0.2132 / 0.83 | 0.3458 / 1.267 | 0.6222 / 1.851 | 1.736 / 3.257 | 5.251 / 7.278 | 13.95 / 13.15 | 33.49 / 25.53 | 83.55 / 52.2 | 215.7 / 111.2 | 571.3 / 243.4 | 1533 / 530.5 | 4193 / 1135 | 1.215e+04 / 1796 | x |
| ls_rcc_lh_1 | ss_cold | 0.2463 / 1.144 | 0.4185 / 4.668 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_rcc_lvt_lh_1 | tt | 0.2463 / 0.6799 | 0.3697 / 0.9303 | 0.5604 / 1.176 | 1.03 / 1.611 | 2.262 / 2.516 | 4.011 / 3.572 | 8.171 / 5.646 | 19.51 / 10.32 | 53.61 / 22.66 | 163 / 59.27 | 541 / 174.4 | 1950 / 552 | 7509 / 1793 | 3.429e+04 / 3724 |
| ls_rcc_lvt_lh_1 | ss | 0.2947 / 0.9931 | 0.4204 / 1.298 | 0.5862 / 1.594 | 1.043 / 2.111 | 2.263 / 3.146 | 3.887 / 4.353 | 7.325 / 6.562 | 15.44 / 11.08 | 36.09 / 21.24 | 90.47 / 45.87 | 237.2 / 104.7 | 642.4 / 250.4 | 1816 / 612.8 | 5399 / 1492 |
| ls_rcc_lvt_lh_1 | ss_cold | 0.2843 / 0.8934 | 0.3858 / 1.341 | 0.5252 / 1.86 | 0.9247 / 2.969 | 2.663 / 6.098 | 7.383 / 10.77 | 27.11 / 23.95 | 105.1 / 66.92 | 423.7 / 213 | 1952 / 774.4 | x | x | x | x |
| ls_dcl_lh_1 | tt | 0.2428 / 0.5465 | 0.5071 / 1.028 | 0.9656 / 1.755 | 2.461 / 3.773 | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lh_1 | ss | 0.2756 / 0.6526 | 0.5342 / 1.056 | 1.002 / 1.562 | 2.437 / 2.645 | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lh_1 | ss_cold | 0.2892 / 1.042 | 0.7338 / 4.472 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lvt_lh_1 | tt | 0.339 / 0.8667 | 0.5845 / 1.182 | 0.9698 / 1.553 | 1.974 / 2.459 | 5.768 / 6.002 | 13.07 / 12.89 | 33.21 / 31.5 | 86.76 / 76.11 | 213.6 / 167.9 | 495.5 / 342.3 | 1159 / 674.7 | 3002 / 1341 | 9571 / 2752 | x |
| ls_dcl_lvt_lh_1 | ss | 0.4011 / 1.183 | 0.6241 / 1.517 | 0.9427 / 1.872 | 1.712 / 2.582 | 3.756 / 4.332 | 6.537 / 6.493 | 12.21 / 10.57 | 24.53 / 18.29 | 52.27 / 32.8 | 117.5 / 60.19 | 283.7 / 111.5 | 734.1 / 208.6 | 2499 / 390.3 | 1.964e+04 / 665 |
| ls_dcl_lvt_lh_1 | ss_cold | 0.3524 / 1.2 | 0.5513 / 1.68 | 0.9013 / 2.354 | 2.556 / 4.376 | x | x | x | x | x | x | x | x | x | x |

#### Delay versus temperature, tt (VDDH 1.80 V), tpLH / tpHL in ns

| cell | VDDL | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | 0.4 | x | x | x | x | 8.45 / 8532 |
| ls_conv_lh_1 | 0.6 | x | x | x | x | x |
| ls_conv_lh_1 | 1.2 | 0.1613 / 0.6889 | 0.1613 / 0.6223 | 0.1616 / 0.5933 | 0.1617 / 0.5479 | 0.162 / 0.5292 |
| ls_conv_lvt_lh_1 | 0.4 | x | x | x | x | x |
| ls_conv_lvt_lh_1 | 0.6 | x | x | x | x | x |
| ls_conv_lvt_lh_1 | 1.2 | 0.3179 / 0.8513 | 0.3534 / 0.8927 | 0.3777 / 0.9207 | 0.4433 / 0.9929 | 0.4909 / 1.04 |
| ls_vbuf_lh_1 | 0.4 | x | 3349 / 3169 | 1551 / 957 | 269.4 / 145.5 | 103.6 / 65.86 |
| ls_vbuf_lh_1 | 0.6 | 11.01 / 58.93 | 18.32 / 25.64 | 12.42 / 14.82 | 5.956 / 5.817 | 4.203 / 3.757 |
| ls_vbuf_lh_1 | 1.2 | 0.2306 / 0.3921 | 0.233 / 0.3855 | 0.2345 / 0.3818 | 0.2374 / 0.3718 | 0.2397 / 0.3673 |
| ls_vbuf_lh_2 | 0.4 | x | 4548 / 4491 | 2000 / 1062 | 338.4 / 159.9 | 131.2 / 74.3 |
| ls_vbuf_lh_2 | 0.6 | 25.17 / 74.93 | 23.16 / 27.65 | 15.61 / 15.9 | 7.241 / 6.261 | 5.027 / 4.064 |
| ls_vbuf_lh_2 | 1.2 | 0.2276 / 0.444 | 0.233 / 0.4321 | 0.2352 / 0.4252 | 0.2394 / 0.4125 | 0.2425 / 0.4062 |
| ls_vbuf_lvt_lh_1 | 0.4 | 1758 / 1019 | 487.4 / 253.3 | 265 / 130 | 83.78 / 39.69 | 45.83 / 22.97 |
| ls_vbuf_lvt_lh_1 | 0.6 | 8.256 / 7.246 | 5.424 / 4.659 | 4.494 / 3.807 | 3.264 / 2.687 | 2.808 / 2.277 |
| ls_vbuf_lvt_lh_1 | 1.2 | 0.302 / 0.6285 | 0.3166 / 0.6286 | 0.3252 / 0.627 | 0.3449 / 0.6251 | 0.3565 / 0.6244 |
| ls_vbuf_lvt_lh_2 | 0.4 | 2306 / 1066 | 629.8 / 265.2 | 337 / 136.2 | 106.5 / 41.97 | 58.19 / 24.5 |
| ls_vbuf_lvt_lh_2 | 0.6 | 10.48 / 7.633 | 6.782 / 4.942 | 5.57 / 4.054 | 3.978 / 2.886 | 3.395 / 2.457 |
| ls_vbuf_lvt_lh_2 | 1.2 | 0.3071 / 0.7377 | 0.3248 / 0.7318 | 0.3352 / 0.7284 | 0.3574 / 0.7211 | 0.3709 / 0.7181 |
| ls_vbuf_ntv_lh_1 | 0.4 | x | 1936 / 1135 | 752.5 / 438.6 | 128.6 / 76.15 | 51.82 / 33.88 |
| ls_vbuf_ntv_lh_1 | 0.6 | 24.3 / 18.62 | 9.867 / 8.665 | 6.387 / 6.124 | 3.019 / 3.112 | 2.134 / 2.197 |
| ls_vbuf_ntv_lh_1 | 1.2 | 0.2081 / 0.402 | 0.2079 / 0.3923 | 0.2082 / 0.3866 | 0.2089 / 0.3756 | 0.2095 / 0.3704 |
| ls_rcc_lh_1 | 0.4 | x | x | 6427 / 1209 | 1013 / 272.2 | 392.9 / 102.9 |
| ls_rcc_lh_1 | 0.6 | x | x | 49.13 / 56.02 | 20.99 / 13.81 | 13.53 / 8.012 |
| ls_rcc_lh_1 | 1.2 | 0.1902 / 0.7494 | 0.1857 / 0.6702 | 0.1852 / 0.6382 | 0.1835 / 0.5961 | 0.1852 / 0.5829 |
| ls_rcc_lvt_lh_1 | 0.4 | 3949 / 998.4 | 1031 / 308 | 541 / 174.4 | 167.3 / 57.92 | 91.83 / 32.66 |
| ls_rcc_lvt_lh_1 | 0.6 | 16.49 / 9.613 | 10.08 / 6.63 | 8.171 / 5.646 | 5.848 / 4.324 | 5.059 / 3.823 |
| ls_rcc_lvt_lh_1 | 1.2 | 0.233 / 0.6311 | 0.24 / 0.6629 | 0.2463 / 0.6799 | 0.2658 / 0.7211 | 0.2826 / 0.7476 |
| ls_dcl_lh_1 | 0.4 | x | x | x | x | x |
| ls_dcl_lh_1 | 0.6 | x | x | x | x | x |
| ls_dcl_lh_1 | 1.2 | 0.2403 / 0.6757 | 0.2406 / 0.5857 | 0.2428 / 0.5465 | 0.2423 / 0.4824 | 0.2409 / 0.4559 |
| ls_dcl_lvt_lh_1 | 0.4 | x | 2926 / 1826 | 1159 / 674.7 | 231.5 / 105.5 | 111.7 / 41.64 |
| ls_dcl_lvt_lh_1 | 0.6 | x | 54.28 / 71.38 | 33.21 / 31.5 | 11.07 / 9.197 | 7.487 / 5.838 |
| ls_dcl_lvt_lh_1 | 1.2 | 0.3047 / 0.827 | 0.3265 / 0.8536 | 0.339 / 0.8667 | 0.3668 / 0.8873 | 0.3829 / 0.8943 |

#### Energy and power at VDDL 0.4 V, 1 MHz, tt 25 C (thesis, 45 nm, as context: 4.106 ns, 12.78 nW)

| cell | energy per cycle (fJ) | average power (nW) | tpLH (ns) | tpHL (ns) |
|---|---|---|---|---|
| ls_conv_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_conv_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lh_2 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lvt_lh_1 | 3162 | 3162 | 208.2 | 158.4 |
| ls_vbuf_lvt_lh_2 | 1.032e+04 | 1.032e+04 | 274.3 | 186 |
| ls_vbuf_ntv_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rcc_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rcc_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_dcl_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_dcl_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |

#### Static current (pA) from VPWR and from VDDL, A held low (A=0) and high (A=1)

| cell | corner | VDDL | VPWR A=0 | VPWR A=1 | VDDL A=0 | VDDL A=1 |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | tt | 1.2 | 284.5 | 5.935 | 0.8246 | 6.276 |
| ls_conv_lh_1 | tt | 0.4 | 5.565e+06 | 3.445e+04 | 0.2864 | 2.54 |
| ls_conv_lh_1 | ss | 1.2 | 1814 | 63.62 | 10.13 | 95.3 |
| ls_conv_lh_1 | ss | 0.4 | 1814 | 63.73 | 5.394 | 56.02 |
| ls_conv_lvt_lh_1 | tt | 1.2 | 283.3 | 4.706 | 0.3504 | 2178 |
| ls_conv_lvt_lh_1 | tt | 0.4 | 5.061e+06 | 3.467e+04 | 0.2517 | 928.3 |
| ls_conv_lvt_lh_1 | ss | 1.2 | 1810 | 59.74 | 9.208 | 3993 |
| ls_conv_lvt_lh_1 | ss | 0.4 | 1810 | 60.06 | 7.708 | 1963 |
| ls_vbuf_lh_1 | tt | 1.2 | 873.2 | 3.221 | -1.291e-08 | -3.109e-07 |
| ls_vbuf_lh_1 | tt | 0.4 | 760 | 6.444 | -2.287e-07 | -7.732e-09 |
| ls_vbuf_lh_1 | ss | 1.2 | 5669 | 64.6 | -2.457e-08 | 3.714e-07 |
| ls_vbuf_lh_1 | ss | 0.4 | 4810 | 95.06 | -4.115e-07 | -1.124e-07 |
| ls_vbuf_lh_2 | tt | 1.2 | 1153 | 3.334 | -2.198e-08 | -1.448e-07 |
| ls_vbuf_lh_2 | tt | 0.4 | 1040 | 6.557 | 3.532e-07 | 5.289e-07 |
| ls_vbuf_lh_2 | ss | 1.2 | 7431 | 67.12 | -4.821e-10 | -6.603e-08 |
| ls_vbuf_lh_2 | ss | 0.4 | 6571 | 97.62 | 4.19e-07 | 1.567e-07 |
| ls_vbuf_lvt_lh_1 | tt | 1.2 | 911.1 | 12.75 | 2.969e-08 | -6.16e-07 |
| ls_vbuf_lvt_lh_1 | tt | 0.4 | 909.9 | 12.94 | -9.014e-09 | 1.11e-07 |
| ls_vbuf_lvt_lh_1 | ss | 1.2 | 5862 | 112.6 | -7.669e-09 | 1.388e-07 |
| ls_vbuf_lvt_lh_1 | ss | 0.4 | 5843 | 132.5 | -3.126e-08 | 9.155e-08 |
| ls_vbuf_lvt_lh_2 | tt | 1.2 | 1191 | 12.86 | -9.947e-09 | 5.815e-07 |
| ls_vbuf_lvt_lh_2 | tt | 0.4 | 1190 | 13.05 | -8.275e-09 | 9.281e-08 |
| ls_vbuf_lvt_lh_2 | ss | 1.2 | 7624 | 115.1 | -1.601e-08 | 1.92e-07 |
| ls_vbuf_lvt_lh_2 | ss | 0.4 | 7605 | 135 | -3.41e-08 | 2.419e-07 |
| ls_vbuf_ntv_lh_1 | tt | 1.2 | 578.6 | 12.85 | -4.382e-09 | -1.586e-08 |
| ls_vbuf_ntv_lh_1 | tt | 0.4 | 575.2 | 12.89 | 1.375e-07 | 4.874e-07 |
| ls_vbuf_ntv_lh_1 | ss | 1.2 | 3832 | 129.6 | 1.121e-08 | 1.243e-06 |
| ls_vbuf_ntv_lh_1 | ss | 0.4 | 3809 | 131.6 | -2.661e-07 | 5.178e-07 |
| ls_rcc_lh_1 | tt | 1.2 | 349.1 | 305.9 | 0.06336 | 6.276 |
| ls_rcc_lh_1 | tt | 0.4 | 348.6 | 332.5 | 0.02108 | 2.54 |
| ls_rcc_lh_1 | ss | 1.2 | 2434 | 866.9 | 3.286 | 95.3 |
| ls_rcc_lh_1 | ss | 0.4 | 2436 | 928.2 | 2.093 | 55.99 |
| ls_rcc_lvt_lh_1 | tt | 1.2 | 372.1 | 330.2 | 0.3504 | 2178 |
| ls_rcc_lvt_lh_1 | tt | 0.4 | 372.1 | 332.4 | 0.2734 | 928.3 |
| ls_rcc_lvt_lh_1 | ss | 1.2 | 2505 | 897.2 | 9.208 | 3993 |
| ls_rcc_lvt_lh_1 | ss | 0.4 | 2514 | 914.7 | 7.708 | 1963 |
| ls_dcl_lh_1 | tt | 1.2 | 2.748e+04 | 1.026e+04 | 0.062 | 6.276 |
| ls_dcl_lh_1 | tt | 0.4 | 3.046e+04 | 4.37e+07 | 0.03057 | 2.543 |
| ls_dcl_lh_1 | ss | 1.2 | 1.533e+05 | 5.954e+04 | 3.286 | 95.3 |
| ls_dcl_lh_1 | ss | 0.4 | 1.451e+05 | 4.276e+06 | 2.093 | 55.99 |
| ls_dcl_lvt_lh_1 | tt | 1.2 | 4.114e+04 | 164.5 | 0.3503 | 2178 |
| ls_dcl_lvt_lh_1 | tt | 0.4 | 4.114e+04 | 168.6 | 0.2733 | 928.3 |
| ls_dcl_lvt_lh_1 | ss | 1.2 | 1.74e+05 | 4927 | 9.208 | 3993 |
| ls_dcl_lvt_lh_1 | ss | 0.4 | 1.741e+05 | 5074 | 7.708 | 1963 |

Static currents re-measured at the leakage gmin of sim/sim.tcl (1e-17 S, issue 26; the section's other tables hold no leakage figure): `tclsh bench/shifters.tcl -src ds333 -what static $LS`.

#### Hold: X 1 ms and 2 ms after the last edge, A static (V)

| cell | corner | VDDL | A=1: X at 1 / 2 ms | A=0: X at 1 / 2 ms | holds 1 ms |
|---|---|---|---|---|---|
| ls_conv_lh_1 | ss | 1.2 | 1.6 / 1.6 | 3.57e-06 / 3.57e-06 | yes |
| ls_conv_lh_1 | ss | 0.4 | 1.6 / 1.6 | 3.57e-06 / 3.57e-06 | yes |
| ls_conv_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.357e-09 / 2.357e-09 | yes |
| ls_conv_lh_1 | ss_cold | 0.4 | 2.362e-09 / 2.36e-09 | 2.357e-09 / 2.357e-09 | NO |
| ls_conv_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 3.57e-06 / 3.57e-06 | yes |
| ls_conv_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 3.57e-06 / 3.57e-06 | yes |
| ls_conv_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.357e-09 / 2.357e-09 | yes |
| ls_conv_lvt_lh_1 | ss_cold | 0.4 | 2.362e-09 / 2.36e-09 | 2.357e-09 / 2.357e-09 | NO |
| ls_vbuf_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.045e-06 / 4.045e-06 | yes |
| ls_vbuf_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.738e-09 / 2.738e-09 | yes |
| ls_vbuf_lh_2 | ss | 1.2 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lh_2 | ss | 0.4 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lh_2 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lh_2 | ss_cold | 0.4 | 1.6 / 1.6 | 2.738e-09 / 2.738e-09 | yes |
| ls_vbuf_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.045e-06 / 4.045e-06 | yes |
| ls_vbuf_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.045e-06 / 4.045e-06 | yes |
| ls_vbuf_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lvt_lh_2 | ss | 1.2 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lvt_lh_2 | ss | 0.4 | 1.6 / 1.6 | 4.042e-06 / 4.042e-06 | yes |
| ls_vbuf_lvt_lh_2 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_lvt_lh_2 | ss_cold | 0.4 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_ntv_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_ntv_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.044e-06 / 4.044e-06 | yes |
| ls_vbuf_ntv_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_vbuf_ntv_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.737e-09 / 2.737e-09 | yes |
| ls_rcc_lh_1 | ss | 1.2 | 1.6 / 1.6 | 7.056e-06 / 7.056e-06 | yes |
| ls_rcc_lh_1 | ss | 0.4 | 1.6 / 1.6 | 7.056e-06 / 7.056e-06 | yes |
| ls_rcc_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.816e-08 / 6.811e-08 | yes |
| ls_rcc_lh_1 | ss_cold | 0.4 | 1.585 / 1.599 | 8.103e-08 / 6.879e-08 | yes |
| ls_rcc_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 7.245e-06 / 7.245e-06 | yes |
| ls_rcc_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 7.245e-06 / 7.245e-06 | yes |
| ls_rcc_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.818e-08 / 6.813e-08 | yes |
| ls_rcc_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 6.819e-08 / 6.813e-08 | yes |
| ls_dcl_lh_1 | ss | 1.2 | 1.6 / 1.6 | 0.0003717 / 0.0003717 | yes |
| ls_dcl_lh_1 | ss | 0.4 | 0.008683 / 0.008683 | 0.0003717 / 0.0003717 | NO |
| ls_dcl_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.946e-06 / 6.946e-06 | yes |
| ls_dcl_lh_1 | ss_cold | 0.4 | 1.742e-05 / 1.742e-05 | 6.985e-06 / 6.985e-06 | NO |
| ls_dcl_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 0.0004399 / 0.0004399 | yes |
| ls_dcl_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 0.00044 / 0.00044 | yes |
| ls_dcl_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 6.946e-06 / 6.946e-06 | yes |
| ls_dcl_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 6.946e-06 / 6.946e-06 | yes |

## Pre-layout (draft schematics)

<!-- made by: tclsh bench/shifters.tcl -src bench/shifter_drafts -drive ideal -corners "tt ss ss_cold" -what "sweep temp power static hold" ls_conv_lh_1 ls_conv_lvt_lh_1 ls_dcl_lh_1 ls_dcl_lvt_lh_1 ls_lecc_lh_1 ls_lecc_lvt_lh_1 ls_rcc_lh_1 ls_rcc_lvt_lh_1 ls_rowcm_lh_1 ls_rowcm_lvt_lh_1 ls_vbuf_lh_1 ls_vbuf_lh_2 ls_vbuf_lvt_lh_1 ls_vbuf_lvt_lh_2 -->

#### Lowest VDDL with full swing (X >= 90 % / <= 10 % of VDDH within the half period hp), netlist: bench/shifter_drafts

| cell | tt | ss | ss_cold |
|---|---|---|---|
| ls_conv_lh_1 | 1.00 | 0.90 | 1.20 |
| ls_conv_lvt_lh_1 | 1.00 | 1.00 | 1.00 |
| ls_dcl_lh_1 | 0.50 | 0.55 | none |
| ls_dcl_lvt_lh_1 | 0.40 | 0.40 | none |
| ls_lecc_lh_1 | none | none | none |
| ls_lecc_lvt_lh_1 | none | none | none |
| ls_rcc_lh_1 | 0.90 | 0.80 | none |
| ls_rcc_lvt_lh_1 | 0.80 | 0.70 | none |
| ls_rowcm_lh_1 | none | none | none |
| ls_rowcm_lvt_lh_1 | none | none | none |
| ls_vbuf_lh_1 | 0.25 | 0.25 | 0.80 |
| ls_vbuf_lh_2 | 0.25 | 0.25 | 0.80 |
| ls_vbuf_lvt_lh_1 | 0.25 | 0.25 | 0.30 |
| ls_vbuf_lvt_lh_2 | 0.25 | 0.25 | 0.30 |

#### Sweep detail: tpLH / tpHL in ns at each VDDL (x: no full swing within hp)

| cell | corner | 1.20 | 1.00 | 0.90 | 0.80 | 0.70 | 0.65 | 0.60 | 0.55 | 0.50 | 0.45 | 0.40 | 0.35 | 0.30 | 0.25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_conv_lh_1 | tt | 0.1576 / 0.373 | 0.6185 / 0.8357 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lh_1 | ss | 0.1882 / 0.4886 | 0.5444 / 0.829 | 8.039 / 6.843 | x | x | x | x | x | x | x | x | x | x | 7.303e+04 / 9.379e+04 |
| ls_conv_lh_1 | ss_cold | 0.2018 / 0.6381 | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | tt | 0.2566 / 0.5442 | 2.883 / 2.842 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_conv_lvt_lh_1 | ss | 0.3139 / 0.7674 | 1.657 / 1.973 | x | x | x | x | x | x | x | x | x | x | x | 1.345e+05 / 1.139e+05 |
| ls_conv_lvt_lh_1 | ss_cold | 0.26 / 0.7025 | 1.921 / 1.276 | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lh_1 | tt | 0.1066 / 0.6297 | 0.1586 / 0.7977 | 0.2397 / 1.059 | 0.4668 / 1.799 | 1.488 / 4.256 | 3.543 / 7.464 | 12.55 / 13.51 | 75.81 / 24.47 | 650.9 / 18.47 | x | x | x | x | x |
| ls_dcl_lh_1 | ss | 0.1214 / 2.305 | 0.17 / 2.439 | 0.2409 / 2.612 | 0.3999 / 3.035 | 0.8227 / 4.017 | 1.613 / 5.029 | 3.831 / 6.587 | 24.81 / 8.931 | x | x | x | x | x | x |
| ls_dcl_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_dcl_lvt_lh_1 | tt | 0.1363 / 0.6857 | 0.184 / 0.7944 | 0.2354 / 0.9008 | 0.3362 / 1.089 | 0.5949 / 1.462 | 0.951 / 1.818 | 1.768 / 2.37 | 3.821 / 3.394 | 9.704 / 5.384 | 29.37 / 9.43 | 275.7 / 18.46 | x | x | x |
| ls_dcl_lvt_lh_1 | ss | 0.1616 / 2.4 | 0.2019 / 2.516 | 0.245 / 2.621 | 0.3224 / 2.798 | 0.4746 / 3.133 | 0.674 / 3.451 | 1.055 / 3.783 | 1.918 / 4.402 | 4.253 / 5.569 | 15.59 / 7.6 | 426.7 / 10.92 | x | x | x |
| ls_dcl_lvt_lh_1 | ss_cold | x | x | x | x | x | 2.432 / 12.33 | 5.59 / 19.74 | 18.87 / 39 | 61.36 / 85.77 | 286 / 188.2 | 5380 / 247.1 | x | x | x |
| ls_lecc_lh_1 | tt | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_lecc_lh_1 | ss | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_lecc_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_lecc_lvt_lh_1 | tt | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_lecc_lvt_lh_1 | ss | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_lecc_lvt_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_rcc_lh_1 | tt | 0.6096 / 1.133 | 0.7001 / 1.491 | 0.938 / 2.091 | x | x | x | x | x | x | x | x | x | x | x |
| ls_rcc_lh_1 | ss | 0.8945 / 1.728 | 0.9643 / 1.957 | 1.138 / 2.414 | 1.915 / 3.629 | x | x | x | x | x | x | x | 154 / 2.685e+04 | x | x |
| ls_rcc_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_rcc_lvt_lh_1 | tt | 0.6457 / 1.247 | 0.7548 / 1.597 | 0.9807 / 2.053 | 1.72 / 3.135 | x | x | x | x | x | x | x | x | x | x |
| ls_rcc_lvt_lh_1 | ss | 0.9504 / 1.929 | 1.027 / 2.194 | 1.194 / 2.654 | 1.66 / 3.536 | 3.913 / 6.364 | x | x | x | x | x | x | x | 1.642e+04 / 2.869e+04 | 1.294e+05 / 2.861e+04 |
| ls_rcc_lvt_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_rowcm_lh_1 | tt | x | x | x | x | x | x | 6.467 / 75.37 | 22.7 / 166.2 | 82.21 / 407.6 | 313.6 / 1080 | 1192 / 3017 | 4512 / 8637 | 1.72e+04 / 2.396e+04 | 6.62e+04 / 5.571e+04 |
| ls_rowcm_lh_1 | ss | x | x | x | x | x | x | 7.394 / 46.32 | 18.67 / 87.54 | 47.83 / 181.5 | 129.4 / 406.5 | 359.4 / 956.2 | 950.8 / 2314 | 2481 / 5605 | 6872 / 1.346e+04 |
| ls_rowcm_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_rowcm_lvt_lh_1 | tt | x | x | x | x | x | 1.012 / 19.71 | 1.851 / 25.03 | 4.172 / 36.73 | 11.2 / 67.32 | 33.54 / 150.5 | 112.4 / 381.6 | 421.8 / 1088 | 1710 / 3419 | 6800 / 1.131e+04 |
| ls_rowcm_lvt_lh_1 | ss | x | x | x | x | x | 1.352 / 17.56 | 2.168 / 20.49 | 4.131 / 27.42 | 9.239 / 42.76 | 22.48 / 83.13 | 56.88 / 182.2 | 148.6 / 439 | 418.2 / 1149 | 1229 / 3152 |
| ls_rowcm_lvt_lh_1 | ss_cold | x | x | x | x | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lh_1 | tt | 0.1647 / 0.2459 | 0.2313 / 0.2764 | 0.3243 / 0.3259 | 0.5688 / 0.5087 | 1.449 / 1.353 | 3.094 / 2.613 | 7.91 / 5.956 | 23.61 / 15.48 | 77.76 / 43.81 | 267.9 / 129.1 | 941.6 / 382 | 3319 / 1115 | 1.167e+04 / 3281 | 4.159e+04 / 1.316e+04 |
| ls_vbuf_lh_1 | ss | 0.2181 / 0.3599 | 0.2982 / 0.3916 | 0.4102 / 0.4501 | 0.6864 / 0.6512 | 1.54 / 1.507 | 2.847 / 2.478 | 5.878 / 4.6 | 13.46 / 9.329 | 33.65 / 20.2 | 88.78 / 46.07 | 232.5 / 109.3 | 611.7 / 287.2 | 1642 / 1092 | 4440 / 6104 |
| ls_vbuf_lh_1 | ss_cold | 0.226 / 0.4024 | 0.3465 / 0.4582 | 0.5899 / 0.6206 | 1.58 / 1.615 | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lh_2 | tt | 0.166 / 0.2915 | 0.2537 / 0.3205 | 0.3697 / 0.3698 | 0.6745 / 0.5581 | 1.857 / 1.471 | 4.116 / 2.803 | 10.85 / 6.341 | 32.94 / 16.41 | 109.5 / 46.55 | 380.2 / 138.3 | 1349 / 414.6 | 4821 / 1233 | 1.729e+04 / 3722 | 6.31e+04 / 1.752e+04 |
| ls_vbuf_lh_2 | ss | 0.2191 / 0.4289 | 0.325 / 0.4597 | 0.4653 / 0.5185 | 0.8021 / 0.7202 | 1.88 / 1.644 | 3.568 / 2.665 | 7.561 / 4.92 | 17.72 / 9.96 | 44.84 / 21.63 | 118.6 / 49.31 | 321.1 / 119.6 | 862.3 / 324.3 | 2397 / 1434 | 6707 / 7405 |
| ls_vbuf_lh_2 | ss_cold | 0.2167 / 0.5038 | 0.3744 / 0.5556 | 0.6901 / 0.7133 | 1.941 / 1.765 | x | x | x | x | x | x | x | x | x | x |
| ls_vbuf_lvt_lh_1 | tt | 0.2003 / 0.2872 | 0.2556 / 0.3172 | 0.3136 / 0.3521 | 0.4317 / 0.432 | 0.7237 / 0.6601 | 1.081 / 0.9166 | 1.846 / 1.476 | 3.761 / 2.842 | 9.094 / 6.439 | 25.91 / 16.62 | 84.02 / 47.48 | 297.8 / 147.5 | 1117 / 476.6 | 4336 / 1572 |
| ls_vbuf_lvt_lh_1 | ss | 0.272 / 0.4259 | 0.3353 / 0.4568 | 0.4031 / 0.4961 | 0.5326 / 0.5803 | 0.8385 / 0.8134 | 1.19 / 1.048 | 1.896 / 1.524 | 3.405 / 2.587 | 6.776 / 4.956 | 15.37 / 10.49 | 37.78 / 23.89 | 98.68 / 57.7 | 274.7 / 146.4 | 768.8 / 414 |
| ls_vbuf_lvt_lh_1 | ss_cold | 0.2558 / 0.4605 | 0.3213 / 0.4932 | 0.4074 / 0.5428 | 0.612 / 0.6861 | 1.315 / 1.334 | 2.502 / 2.409 | 6.014 / 5.631 | 17.49 / 16.39 | 61.17 / 58.04 | 266.8 / 249.4 | 1408 / 1246 | 7940 / 6877 | 3.838e+04 / 4.235e+04 | x |
| ls_vbuf_lvt_lh_2 | tt | 0.2029 / 0.3401 | 0.2775 / 0.3663 | 0.3561 / 0.4005 | 0.5072 / 0.478 | 0.8776 / 0.7096 | 1.343 / 0.9766 | 2.342 / 1.549 | 4.876 / 2.978 | 12.16 / 6.728 | 35.31 / 17.36 | 116.3 / 49.81 | 415 / 155.6 | 1587 / 511 | 6224 / 1716 |
| ls_vbuf_lvt_lh_2 | ss | 0.274 / 0.5086 | 0.3584 / 0.5335 | 0.4473 / 0.5697 | 0.6152 / 0.6519 | 0.9959 / 0.8861 | 1.431 / 1.127 | 2.304 / 1.611 | 4.151 / 2.714 | 8.759 / 5.202 | 19.91 / 10.99 | 50.28 / 25.17 | 135.1 / 61 | 379.5 / 158.4 | 1089 / 475 |
| ls_vbuf_lvt_lh_2 | ss_cold | 0.2453 / 0.5765 | 0.3337 / 0.6005 | 0.4459 / 0.6467 | 0.7221 / 0.7881 | 1.651 / 1.443 | 3.197 / 2.539 | 7.748 / 5.847 | 22.88 / 16.89 | 83.46 / 59.61 | 375.8 / 257.3 | 2019 / 1306 | 1.166e+04 / 7551 | 4.446e+04 / 5.719e+04 | x |

#### Delay versus temperature, tt (VDDH 1.80 V), tpLH / tpHL in ns

| cell | VDDL | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | 0.4 | x | x | x | x | 3367 / 5510 |
| ls_conv_lh_1 | 0.6 | x | x | x | x | x |
| ls_conv_lh_1 | 1.2 | 0.1577 / 0.4159 | 0.1578 / 0.3867 | 0.1576 / 0.373 | 0.1565 / 0.3527 | 0.1554 / 0.3437 |
| ls_conv_lvt_lh_1 | 0.4 | x | x | x | x | 2967 / 5540 |
| ls_conv_lvt_lh_1 | 0.6 | x | x | x | x | x |
| ls_conv_lvt_lh_1 | 1.2 | 0.2182 / 0.4923 | 0.2415 / 0.5233 | 0.2566 / 0.5442 | 0.2935 / 0.5974 | 0.3164 / 0.6317 |
| ls_dcl_lh_1 | 0.4 | x | x | x | x | x |
| ls_dcl_lh_1 | 0.6 | x | 17.46 / 32.59 | 12.55 / 13.51 | 7.293 / 3.274 | 4.802 / 1.948 |
| ls_dcl_lh_1 | 1.2 | 0.1088 / 0.7697 | 0.108 / 0.6671 | 0.1066 / 0.6297 | 0.1038 / 0.5776 | 0.1022 / 0.5593 |
| ls_dcl_lvt_lh_1 | 0.4 | 1391 / 121.3 | 374.3 / 34.45 | 275.7 / 18.46 | 245.7 / 6.35 | 294.9 / 3.19 |
| ls_dcl_lvt_lh_1 | 0.6 | 4.092 / 6.123 | 2.226 / 3.066 | 1.768 / 2.37 | 1.215 / 1.651 | 1.039 / 1.41 |
| ls_dcl_lvt_lh_1 | 1.2 | 0.1318 / 0.7724 | 0.1346 / 0.7079 | 0.1363 / 0.6857 | 0.1392 / 0.6595 | 0.1407 / 0.6513 |
| ls_lecc_lh_1 | 0.4 | x | x | x | x | x |
| ls_lecc_lh_1 | 0.6 | x | x | x | x | x |
| ls_lecc_lh_1 | 1.2 | x | x | x | x | x |
| ls_lecc_lvt_lh_1 | 0.4 | x | x | x | x | x |
| ls_lecc_lvt_lh_1 | 0.6 | x | x | x | x | x |
| ls_lecc_lvt_lh_1 | 1.2 | x | x | x | x | x |
| ls_rcc_lh_1 | 0.4 | x | x | x | x | 1002 / 1477 |
| ls_rcc_lh_1 | 0.6 | x | x | x | x | x |
| ls_rcc_lh_1 | 1.2 | 1.539 / 2.719 | 0.7948 / 1.443 | 0.6096 / 1.133 | 0.4043 / 0.797 | 0.3415 / 0.6984 |
| ls_rcc_lvt_lh_1 | 0.4 | x | x | x | x | 745.5 / 1455 |
| ls_rcc_lvt_lh_1 | 0.6 | x | x | x | x | x |
| ls_rcc_lvt_lh_1 | 1.2 | 1.568 / 2.85 | 0.8272 / 1.552 | 0.6457 / 1.247 | 0.4518 / 0.9403 | 0.3958 / 0.8552 |
| ls_rowcm_lh_1 | 0.4 | x | 1433 / 7851 | 1192 / 3017 | 242.5 / 470.5 | 92.85 / 185.5 |
| ls_rowcm_lh_1 | 0.6 | x | x | 6.467 / 75.37 | 4.764 / 24.85 | 3.513 / 14.06 |
| ls_rowcm_lh_1 | 1.2 | x | x | x | 0.3381 / 3.947 | 0.2914 / 2.142 |
| ls_rowcm_lvt_lh_1 | 0.4 | 523.8 / 3010 | 190.1 / 745.9 | 112.4 / 381.6 | 40.7 / 112.6 | 22.68 / 61.36 |
| ls_rowcm_lvt_lh_1 | 0.6 | x | 2.052 / 48.21 | 1.851 / 25.03 | 1.549 / 8.858 | 1.44 / 5.878 |
| ls_rowcm_lvt_lh_1 | 1.2 | x | x | x | 0.3672 / 4.1 | 0.3286 / 2.281 |
| ls_vbuf_lh_1 | 0.4 | x | 2467 / 1125 | 941.6 / 382 | 154.6 / 60.65 | 60.72 / 26.72 |
| ls_vbuf_lh_1 | 0.6 | 30.06 / 31.64 | 12.28 / 9.953 | 7.91 / 5.956 | 3.71 / 2.481 | 2.596 / 1.652 |
| ls_vbuf_lh_1 | 1.2 | 0.1627 / 0.2504 | 0.1639 / 0.2477 | 0.1647 / 0.2459 | 0.1667 / 0.241 | 0.1683 / 0.2411 |
| ls_vbuf_lh_2 | 0.4 | x | 3601 / 1360 | 1349 / 414.6 | 216.8 / 66.32 | 85.24 / 29.76 |
| ls_vbuf_lh_2 | 0.6 | 42.4 / 35.32 | 17.22 / 10.6 | 10.85 / 6.341 | 4.893 / 2.671 | 3.345 / 1.793 |
| ls_vbuf_lh_2 | 1.2 | 0.1607 / 0.3029 | 0.1638 / 0.2955 | 0.166 / 0.2915 | 0.1698 / 0.2832 | 0.1722 / 0.28 |
| ls_vbuf_lvt_lh_1 | 0.4 | 557.1 / 360.1 | 157.2 / 91.6 | 84.02 / 47.48 | 27.17 / 14.82 | 15.38 / 8.54 |
| ls_vbuf_lvt_lh_1 | 0.6 | 3.214 / 2.768 | 2.201 / 1.794 | 1.846 / 1.476 | 1.402 / 1.054 | 1.247 / 0.91 |
| ls_vbuf_lvt_lh_1 | 1.2 | 0.1883 / 0.2852 | 0.1957 / 0.2864 | 0.2003 / 0.2872 | 0.2109 / 0.2884 | 0.2179 / 0.2893 |
| ls_vbuf_lvt_lh_2 | 0.4 | 795.5 / 374.6 | 217.1 / 95.61 | 116.3 / 49.81 | 37.01 / 15.69 | 20.94 / 9.15 |
| ls_vbuf_lvt_lh_2 | 0.6 | 4.161 / 2.89 | 2.817 / 1.88 | 2.342 / 1.549 | 1.752 / 1.115 | 1.541 / 0.9669 |
| ls_vbuf_lvt_lh_2 | 1.2 | 0.1874 / 0.3446 | 0.1971 / 0.3409 | 0.2029 / 0.3401 | 0.2166 / 0.337 | 0.2251 / 0.336 |

#### Energy and power at VDDL 0.4 V, 1 MHz, tt 25 C (thesis, 45 nm, as context: 4.106 ns, 12.78 nW)

| cell | energy per cycle (fJ) | average power (nW) | tpLH (ns) | tpHL (ns) |
|---|---|---|---|---|
| ls_conv_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_conv_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_dcl_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_dcl_lvt_lh_1 | 1.184e+04 | 1.184e+04 | 397.8 | 9.355 |
| ls_lecc_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_lecc_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rcc_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rcc_lvt_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rowcm_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_rowcm_lvt_lh_1 | 356.3 | 356.3 | 35.89 | 365.3 |
| ls_vbuf_lh_1 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lh_2 | - | - | no full-swing edge within the 500 ns half period | - |
| ls_vbuf_lvt_lh_1 | 783.8 | 783.8 | 76.63 | 51.11 |
| ls_vbuf_lvt_lh_2 | 2531 | 2531 | 108.5 | 54.24 |


#### Static current (pA) from VPWR and from VDDL, A held low (A=0) and high (A=1)

| cell | corner | VDDL | VPWR A=0 | VPWR A=1 | VDDL A=0 | VDDL A=1 |
|---|---|---|---|---|---|---|
| ls_conv_lh_1 | tt | 1.2 | 288.6 | 8.441 | 1.273 | 7.485 |
| ls_conv_lh_1 | tt | 0.4 | 8.918e+05 | 8.44 | 0.4366 | 2.95 |
| ls_conv_lh_1 | ss | 1.2 | 1805 | 45.21 | 3.12 | 95.51 |
| ls_conv_lh_1 | ss | 0.4 | 1805 | 45.28 | 1.127 | 55.4 |
| ls_conv_lvt_lh_1 | tt | 1.2 | 288.8 | 8.734 | 1.56 | 2179 |
| ls_conv_lvt_lh_1 | tt | 0.4 | 288.8 | 8.75 | 0.6826 | 928.7 |
| ls_conv_lvt_lh_1 | ss | 1.2 | 1811 | 50.7 | 8.795 | 3994 |
| ls_conv_lvt_lh_1 | ss | 0.4 | 1811 | 51.01 | 6.495 | 1964 |
| ls_dcl_lh_1 | tt | 1.2 | 2.222e+05 | 1.61e+04 | 1.226 | 7.485 |
| ls_dcl_lh_1 | tt | 0.4 | 2.083e+05 | 2.95e+06 | 0.4152 | 2.948 |
| ls_dcl_lh_1 | ss | 1.2 | 4.017e+05 | 3.899e+04 | 1.276 | 95.51 |
| ls_dcl_lh_1 | ss | 0.4 | 3.703e+05 | 5.03e+06 | 0.4344 | 55.16 |
| ls_dcl_lvt_lh_1 | tt | 1.2 | 2.284e+05 | 1.65e+04 | 1.439 | 2179 |
| ls_dcl_lvt_lh_1 | tt | 0.4 | 2.279e+05 | 1.599e+04 | 0.5797 | 928.5 |
| ls_dcl_lvt_lh_1 | ss | 1.2 | 5.289e+05 | 5.066e+04 | 5.886 | 3994 |
| ls_dcl_lvt_lh_1 | ss | 0.4 | 5.247e+05 | 4.68e+04 | 3.693 | 1962 |
| ls_lecc_lh_1 | tt | 1.2 | 402.1 | 1.02e+08 | 1.226 | 7.485 |
| ls_lecc_lh_1 | tt | 0.4 | 8225 | 1.481e+04 | 0.4152 | 2.948 |
| ls_lecc_lh_1 | ss | 1.2 | 2046 | 5.605e+07 | 1.276 | 95.51 |
| ls_lecc_lh_1 | ss | 0.4 | 2.503e+04 | 3.803e+04 | 0.4344 | 55.16 |
| ls_lecc_lvt_lh_1 | tt | 1.2 | 406.6 | 1.137e+08 | 1.439 | 2179 |
| ls_lecc_lvt_lh_1 | tt | 0.4 | 7.605e+04 | 1.726e+05 | 0.5797 | 928.5 |
| ls_lecc_lvt_lh_1 | ss | 1.2 | 2078 | 6.783e+07 | 5.886 | 3994 |
| ls_lecc_lvt_lh_1 | ss | 0.4 | 1.385e+05 | 1.601e+05 | 3.693 | 1962 |
| ls_rcc_lh_1 | tt | 1.2 | 297.5 | 17.41 | 1.226 | 7.485 |
| ls_rcc_lh_1 | tt | 0.4 | 297.5 | 17.41 | 0.4152 | 2.948 |
| ls_rcc_lh_1 | ss | 1.2 | 1874 | 113.8 | 1.276 | 95.51 |
| ls_rcc_lh_1 | ss | 0.4 | 1874 | 114.8 | 0.4344 | 55.16 |
| ls_rcc_lvt_lh_1 | tt | 1.2 | 297.8 | 17.7 | 1.439 | 2179 |
| ls_rcc_lvt_lh_1 | tt | 0.4 | 297.8 | 17.72 | 0.5797 | 928.5 |
| ls_rcc_lvt_lh_1 | ss | 1.2 | 1879 | 119.3 | 5.886 | 3994 |
| ls_rcc_lvt_lh_1 | ss | 0.4 | 1880 | 120.2 | 3.693 | 1962 |
| ls_rowcm_lh_1 | tt | 1.2 | 858.4 | 12.18 | 1.16e-12 | 6.154e-07 |
| ls_rowcm_lh_1 | tt | 0.4 | 814.9 | 12.19 | 4.458e-08 | -1.735e-07 |
| ls_rowcm_lh_1 | ss | 1.2 | 3740 | 57.98 | 1.076e-11 | -1.355e-07 |
| ls_rowcm_lh_1 | ss | 0.4 | 3642 | 58.26 | -4.755e-08 | -6.928e-08 |
| ls_rowcm_lvt_lh_1 | tt | 1.2 | 901.6 | 12.18 | 1.224e-11 | -2.603e-07 |
| ls_rowcm_lvt_lh_1 | tt | 0.4 | 900.9 | 12.22 | -3.122e-10 | 8.864e-07 |
| ls_rowcm_lvt_lh_1 | ss | 1.2 | 3996 | 58.01 | 2.119e-10 | -8.593e-08 |
| ls_rowcm_lvt_lh_1 | ss | 0.4 | 3992 | 58.98 | 8.858e-09 | 1.824e-08 |
| ls_vbuf_lh_1 | tt | 1.2 | 1807 | 12.1 | -1.426e-11 | -2.933e-07 |
| ls_vbuf_lh_1 | tt | 0.4 | 1098 | 17.29 | 1.639e-07 | -5.3e-08 |
| ls_vbuf_lh_1 | ss | 1.2 | 5750 | 65.99 | -1.259e-10 | 2.542e-08 |
| ls_vbuf_lh_1 | ss | 0.4 | 4847 | 97.73 | 8.661e-07 | 6.73e-08 |
| ls_vbuf_lh_2 | tt | 1.2 | 2089 | 14.02 | 1.226e-11 | -1.996e-07 |
| ls_vbuf_lh_2 | tt | 0.4 | 1380 | 19.21 | -9.701e-08 | -2.449e-07 |
| ls_vbuf_lh_2 | ss | 1.2 | 7514 | 70.42 | 2.257e-10 | 4.823e-08 |
| ls_vbuf_lh_2 | ss | 0.4 | 6611 | 102.2 | 1.461e-06 | 1.042e-07 |
| ls_vbuf_lvt_lh_1 | tt | 1.2 | 1885 | 12.1 | 5.93e-10 | 5.531e-08 |
| ls_vbuf_lvt_lh_1 | tt | 0.4 | 1878 | 17.33 | -1.565e-08 | -2.787e-07 |
| ls_vbuf_lvt_lh_1 | ss | 1.2 | 6259 | 66.02 | 1.643e-10 | 3.367e-09 |
| ls_vbuf_lvt_lh_1 | ss | 0.4 | 6236 | 98.49 | 1.112e-07 | -6.615e-08 |
| ls_vbuf_lvt_lh_2 | tt | 1.2 | 2167 | 14.02 | 4.039e-10 | 4.413e-07 |
| ls_vbuf_lvt_lh_2 | tt | 0.4 | 2160 | 19.25 | -2.996e-08 | 5.656e-08 |
| ls_vbuf_lvt_lh_2 | ss | 1.2 | 8023 | 70.45 | -2.115e-10 | -1.769e-07 |
| ls_vbuf_lvt_lh_2 | ss | 0.4 | 8000 | 102.9 | 9.511e-08 | -5.207e-09 |

Measured at ngspice's default gmin (1e-12 S), which adds up to a few pA: the drafts' static bench stops on their generic device names (`ds_nfet not in the kit's continuous models`) and was not re-run for issue 26.

#### Hold: X 1 ms and 2 ms after the last edge, A static (V)

| cell | corner | VDDL | A=1: X at 1 / 2 ms | A=0: X at 1 / 2 ms | holds 1 ms |
|---|---|---|---|---|---|
| ls_conv_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_conv_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_conv_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_conv_lh_1 | ss_cold | 0.4 | 2.752e-09 / 2.752e-09 | 2.752e-09 / 2.752e-09 | NO |
| ls_conv_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_conv_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_conv_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_conv_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_dcl_lh_1 | ss | 1.2 | 1.6 / 1.6 | 0.001339 / 0.001339 | yes |
| ls_dcl_lh_1 | ss | 0.4 | 0.04246 / 0.04246 | 0.001339 / 0.001339 | NO |
| ls_dcl_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 9.645e-05 / 9.645e-05 | yes |
| ls_dcl_lh_1 | ss_cold | 0.4 | 0.000292 / 0.000292 | 9.666e-05 / 9.666e-05 | NO |
| ls_dcl_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 0.001843 / 0.001843 | yes |
| ls_dcl_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 0.001843 / 0.001843 | yes |
| ls_dcl_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 9.646e-05 / 9.646e-05 | yes |
| ls_dcl_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 9.646e-05 / 9.646e-05 | yes |
| ls_lecc_lh_1 | ss | 1.2 | 4.041e-06 / 4.041e-06 | 4.041e-06 / 4.041e-06 | NO |
| ls_lecc_lh_1 | ss | 0.4 | 4.041e-06 / 4.041e-06 | 1.6 / 1.6 | NO |
| ls_lecc_lh_1 | ss_cold | 1.2 | 2.742e-09 / 2.752e-09 | 2.752e-09 / 2.752e-09 | NO |
| ls_lecc_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 1.6 / 1.6 | NO |
| ls_lecc_lvt_lh_1 | ss | 1.2 | 4.041e-06 / 4.041e-06 | 4.041e-06 / 4.041e-06 | NO |
| ls_lecc_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 1.6 / 1.6 | NO |
| ls_lecc_lvt_lh_1 | ss_cold | 1.2 | 2.743e-09 / 2.752e-09 | 2.752e-09 / 2.752e-09 | NO |
| ls_lecc_lvt_lh_1 | ss_cold | 0.4 | 2.752e-09 / 2.752e-09 | 1.6 / 1.6 | NO |
| ls_rcc_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.052e-06 / 4.052e-06 | yes |
| ls_rcc_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.052e-06 / 4.052e-06 | yes |
| ls_rcc_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 3.803e-09 / 3.803e-09 | yes |
| ls_rcc_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 0.000127 / 3.803e-09 | yes |
| ls_rcc_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.064e-06 / 4.064e-06 | yes |
| ls_rcc_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.064e-06 / 4.064e-06 | yes |
| ls_rcc_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 3.803e-09 / 3.803e-09 | yes |
| ls_rcc_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 3.804e-09 / 3.803e-09 | yes |
| ls_rowcm_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.301e-06 / 4.301e-06 | yes |
| ls_rowcm_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.301e-06 / 4.301e-06 | yes |
| ls_rowcm_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 1.916e-08 / 1.256e-08 | yes |
| ls_rowcm_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 4.274e-08 / 1.708e-08 | yes |
| ls_rowcm_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.619e-06 / 4.619e-06 | yes |
| ls_rowcm_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.619e-06 / 4.619e-06 | yes |
| ls_rowcm_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 1.892e-08 / 1.252e-08 | yes |
| ls_rowcm_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 1.91e-08 / 1.254e-08 | yes |
| ls_vbuf_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_vbuf_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.753e-09 / 2.753e-09 | yes |
| ls_vbuf_lh_2 | ss | 1.2 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lh_2 | ss | 0.4 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lh_2 | ss_cold | 1.2 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_vbuf_lh_2 | ss_cold | 0.4 | 1.6 / 1.6 | 2.753e-09 / 2.753e-09 | yes |
| ls_vbuf_lvt_lh_1 | ss | 1.2 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lvt_lh_1 | ss | 0.4 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lvt_lh_1 | ss_cold | 1.2 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_vbuf_lvt_lh_1 | ss_cold | 0.4 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_vbuf_lvt_lh_2 | ss | 1.2 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lvt_lh_2 | ss | 0.4 | 1.6 / 1.6 | 4.041e-06 / 4.041e-06 | yes |
| ls_vbuf_lvt_lh_2 | ss_cold | 1.2 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
| ls_vbuf_lvt_lh_2 | ss_cold | 0.4 | 1.6 / 1.6 | 2.752e-09 / 2.752e-09 | yes |
