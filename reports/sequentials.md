# dfxtp_1 against the kit's dfxtp_1 (issue 14 item 6)

Made by `bench/seq_report.sh` (its commands below). Every timing figure comes from one
characterizer on one kind of netlist: our views/liberty/characterize.tcl
(views/liberty/sequential.tcl) at tt (1.80 V, 25 C) on Magic's C-only extraction of each
cell, ours from build/<T>/ext and the kit's extracted from the kit GDS
(bench/extract_kit_cell.sh; hs from $FLOW_HOME/platforms/sky130hs). Clock-to-Q at a CLK
slew of 0.0531 ns and a Q load of 3.43 fF; setup and hold at CLK and D slews of 0.01 ns
(rise/fall: D rising/falling; the smallest time with a clock-to-Q no more than 10 % above
its value with D far from the edge). Energy per clock cycle at 10 % data activity:
bench/seq_energy.tcl (200 MHz, Q toggling in 2 of 20 cycles, 3.4 fF on Q, VPWR only).

| cell | Liberty name | area um2 | clk-to-Q rise ps | clk-to-Q fall ps | setup rise ps | setup fall ps | hold rise ps | hold fall ps | energy fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|
| ds272 (ours) | ds272__dfxtp_1 | 30.03 | 397.2 | 454.6 | 38.0 | 271.1 | -21.8 | -129.3 | 56.45 |
| ds333 (ours) | ds333__dfxtp_1 | 38.36 | 299.4 | 341.5 | 32.0 | 187.4 | -15.8 | -93.5 | 55.22 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__dfxtp_1 | 20.02 | 312.0 | 318.9 | 61.9 | 115.7 | -21.8 | -39.7 | 45.68 |
| sky130_fd_sc_hs | sky130_fd_sc_hs__dfxtp_1 | 27.17 | 184.6 | 209.2 | 73.9 | 109.7 | -9.8 | -33.7 | 56.07 |

The rows come from `bench/seq_report.sh` on dfxtp_1 as redrawn for issue 20 (24 sites), run before issue 21's characterizer change: their setup and hold come from the former 50 ps sweeps (up to 15 ps early, `reports/unmet.md`'s Liberty notes); the committed Liberty has the bisection's values. Not re-run on the merged tree.

## dfxtp_1

A static master-slave flip-flop of four clocked inverters (C2MOS), the clock devices on the
rail side: master input (D to M while CLK is low), master feedback (Mb to M while CLK is high),
slave input (Mb to S while CLK is high), slave feedback (Q to S while CLK is low), with M to Mb
and S to Q inverters and two clock inverters (clkn, clkp). Q is the slave's feedback input: the
flop holds its state at any clock rate, but Q must settle within the clock's high phase: the
Liberty's min_pulse_width is measured at the smallest load, and a heavily loaded Q needs a
longer high phase (not characterized per load). The kit's flop buffers its Q apart from the
slave loop; ours saves that inverter. Layout and the format it needed: docs/cell-format.md (split gates, pp contacts, node
columns, gate net aliases, met2 tracks); cells/dfxtp_1/layout.tcl.

Area: 24 sites in ds272 (11.04 x 2.72 um), 24 in ds333 (11.52 x 3.33 um), against hd's 16
and hs's 17 (reports/unmet.md).

Commands (from the repository root, after `make`): `bench/seq_report.sh > reports/sequentials.md` (kit cells extracted and characterized under build/seq_report); the energy alone: `tclsh bench/seq_energy.tcl tt OUTDIR LABEL=PEX:SUBCKT ...`. The kit's own Liberty for comparison (its own characterization, not this bench): hd tt setup rise/fall 50.8/103.3 ps, hold -28.5/-46.8 ps at 0.01 ns slews (`grep -A30 'cell ("sky130_fd_sc_hd__dfxtp_1")' $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`): our bench on the kit's netlist gives 70.2/116.2 and -27.9/-33.9 ps.

## Characterization time

Each flip-flop fragment (one template, one corner) is one ngspice instance in a few sessions: 49 clock-to-Q points (and a rerun of those not settled), the leakage, then one session of 42 constraint searches, each a bisection inside ngspice with steps of at most 20 ps (three sweeps of 8, 6 and 6 points with 50 ps steps before, which put dfxtp_1's hold up to 15 ps early; views/liberty/sequential.tcl). Side by side on 4 cores of this machine: dfxtp_1 tt 168 CPU-s (the sweeps 138), dfrtp_1 tt 529 (442): `/usr/bin/time tclsh views/liberty/characterize.tcl cell ds272 dfxtp_1 tt OUTDIR`.

## Dynamic sequentials: margin benches after extraction

Made by `tclsh bench/sequentials.tcl -src T CELL...` (its header says what each bench does; also
run by `bench/seq_report.sh`) for dfxtp_tspc_1, dfxtp_tspc_2, plat_1, plat_2, pulsegen_1 in both
rows, at tt (1.80 V, 25 C), ss 100 C (1.60 V), ss -40 C and ff -40 C (1.95 V). `make check` proves each manifest's
limits (jobs `<T>.<cell>.limits`: `tclsh bench/sequentials.tcl -src T -check 1 CELL`).

| cell | sites (ds272 / ds333) | kit counterpart (hd / hs sites) | stated limits (manifest, make check) |
|---|---|---|---|
| dfxtp_tspc_1 | 13 / 13 | dfxtp_1 (16 / 17) | every dynamic node holds a 5 us clock phase at ss 100 C (a 50 % clock of 100 kHz or faster); shortest capturing CLK pulse <= 250 ps |
| dfxtp_tspc_2 | 14 / 14 | dfxtp_2 (17 / 18) | 5 us; <= 300 ps |
| plat_1 | 16 / 16 | dlxtp_1 (12 / 16) | holds 1 ms with P low at ss 100 C (keeper); shortest capturing P pulse <= 300 ps |
| plat_2 | 17 / 17 | none (dlxtp_1 12 / 16) | 1 ms; <= 320 ps |
| pulsegen_1 | 16 / 16 | none | its pulse, driving one plat_1, is 140-600 ps at every corner and 1.5x plat_1's shortest capturing pulse or more (measured: 219-486 ps at tt, ss 100 C, ss -40 C; 147 / 189 ps at ff -40 C in ds333 / ds272; margin 1.73x or more) |

The cells. dfxtp_tspc_1 is the Yuan-Svensson true single-phase clock flop: stage 1 (X = !D while
CLK is low), stage 2 (Y precharged while CLK is low, Y = !X when it rises), stage 3 (Qb = !Y while
CLK is high), and an output inverter; X and Y are dynamic while CLK is high, Qb while it is low.
At each rising edge with D = 0 and Q = 0, Qb dips (to 1.09 V at tt, ds272) before Y falls: Q moves
7.5 mV. A slow clock edge is its weakness: at ff with a 1.5 ns clock ramp its clock-to-Q, taken
from the clock's 50 %, is negative (the characterizer's degrade criterion now takes 10 % of the
reference's size). plat_1 is a set-reset latch written by NMOS stacks only while P is high (P & D
pulls S low, P & Db pulls Sb low), held by two cross-coupled minimum inverters (the keeper) and
buffered by Q = !S: P drives two NMOS gates and nothing else. A first draft with a clocked-inverter
writer (13 sites) needed a 360 ps pulse at tt in ds272, its writer's hvt PMOS stack being the slow
side. pulsegen_1 makes P = CLK & !(CLK delayed by three inverters, the third at L 0.6); it drives
up to 6 fF (about three plat_1 enables) with full swing: at 10 fF and ff its pulse no longer reaches
80 % (its Liberty's max_capacitance 0.006 pF, CLK max_transition 0.3 ns).

Liberty (views/liberty/dynamic.tcl, from the C-only extraction at tt, ss 100 C and ff -40 C):
the TSPC flops as flip-flops (sequential.tcl's clock-to-Q, setup, hold, pulse widths), the pulsed
latches as latches (enable-to-Q, setup_falling and hold_falling of D against P's fall, P's high
pulse width; the transparent D-to-Q arc is not characterized: a pulsed latch is open for its pulse
only), pulsegen_1 with `pulse_clock : rise_triggered_high_pulse` and two arcs from CLK's rise (to
P's rise, and to its fall at the pulse's end); each dynamic cell's limits in a comment at the head
of its cell group. OpenSTA times dfxtp_tspc flop to flop and plat latch to latch
(checks/liberty_sta.tcl); every entry of each is re-simulated (checks/liberty_resim.tcl: arcs,
power, capacitance and leakage within 10 %, constraints within 10 % or 15 ps).
At tt, read from the Liberty at CLK (P) slew 0.0531 ns and a 3.43 fF load (the table point of
the dfxtp_1 comparison above; pulsegen_1's tables interpolated there), constraints and pulse
widths at 0.01 ns slews (`make`, then the fragments build/views/liberty/<T>/tt/<cell>.lib):

| cell | area um2 | clk-to-Q rise ps | clk-to-Q fall ps | setup rise / fall ps | hold rise / fall ps | min pulse high ps |
|---|---|---|---|---|---|---|
| ds272 dfxtp_tspc_1 | 16.27 | 124.0 | 210.0 | 6.1 / 120.2 | 36.2 / -41.9 | 100.2 |
| ds272 dfxtp_tspc_2 | 17.52 | 130.7 | 241.0 | 8.1 / 116.2 | 36.2 / -41.9 | 150.3 |
| ds272 plat_1 | 20.02 | 158.7 | 320.7 | 135.4 / 208.1 (to P's fall) | -131.0 / -205.7 (to P's fall) | 138.5 |
| ds272 plat_2 | 21.27 | 154.2 | 346.2 | 151.6 / 232.3 | -151.2 / -231.9 | 159.1 |
| ds272 pulsegen_1 | 20.02 | 131.4 (CLK to P rise) | 413.7 (CLK to P fall) | | | |
| ds333 dfxtp_tspc_1 | 20.78 | 98.6 | 158.7 | 6.1 / 86.2 | 26.2 / -25.9 | 76.7 |
| ds333 dfxtp_tspc_2 | 22.38 | 104.4 | 178.2 | 8.1 / 84.2 | 28.2 / -25.9 | 112.0 |
| ds333 plat_1 | 25.57 | 121.7 | 236.8 | 103.1 / 161.7 | -100.7 / -159.2 | 109.1 |
| ds333 plat_2 | 27.17 | 118.2 | 253.6 | 117.3 / 181.8 | -114.8 / -179.4 | 126.7 |
| ds333 pulsegen_1 | 25.57 | 105.4 | 321.2 | | | |

The TSPC flop's clock-to-Q (ds272 124 / 210 ps) is below hd dfxtp_1's on the same bench
(312 / 319 ps, table above) at 0.81x its area. A pulsed latch samples about 135-210 ps before
P's 50 % fall (setup and hold to the fall add up to its few-ps aperture): with pulsegen_1's
290 ps pulse (ds272 tt) D must settle within about 80-155 ps after P rises, and must hold until
that sampling point, which a flop-to-latch path has to meet.

Yosys' `dfflibmap` maps a generic flop onto dfxtp_tspc_1 and a generic latch onto plat_1 when
they are allowed (`yosys -p "read_verilog ff.v; synth -top t; dfflibmap -liberty LIB"` on a
positive flop and latch, LIB the ds272 tt Liberty: "ds272__dfxtp_tspc_1 ... is a direct match for
cell type $_DFF_P_", "ds272__plat_1 ... $_DLATCH_P_"); the manifests put them on dont_use, so the
block flow and ORFS's gcd keep the static dfxtp_1.

Faults (`make check`): one stage's clock cut (checks/faults.tcl desc_cut_stage_clock, by manifest)
is caught by the clocked model check for the flops and latches and by the stated pulse width for
pulsegen_1 (its model check samples P after the pulse); data and output swapped in the schematic by
LVS; plat_1 and plat_2 without their keeper (`-fault no_keeper`: the cross-coupled inverters taken
out of the netlist copy) by the hold bench. Without only the keeper's two pull-downs plat_1 still
held 1 ms at ss 100 C (the off NMOS stacks out-leak the off hvt PMOS, so a low node stays low): that
is not the fault make check uses.


### ds272__dfxtp_tspc_1: shortest capturing pulse (CLK high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 105 |
| ss | 185 |
| ss_cold | 185 |
| ff | 65 |

### ds272__dfxtp_tspc_1: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | NO | NO | NO | NO |

Longest phase: 1e-05 s (lowest clock, 50 % duty: 50000 Hz).

### ds272__dfxtp_tspc_2: shortest capturing pulse (CLK high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 155 |
| ss | 260 |
| ss_cold | 265 |
| ff | 105 |

### ds272__dfxtp_tspc_2: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | NO | NO | NO | NO |

Longest phase: 1e-05 s (lowest clock, 50 % duty: 50000 Hz).

### ds272__plat_1: shortest capturing pulse (enable high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 155 |
| ss | 245 |
| ss_cold | 215 |
| ff | 105 |

### ds272__plat_1: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes |

Longest phase: 0.001 s (lowest clock, 50 % duty: 500 Hz), the longest tried.

### ds272__plat_1: keeper (current on the storage node, enable low)

| corner | weakest writer that flips Q=1 uA | flips Q=0 uA | strongest 100 ps disturbance held, Q=1 fC | Q=0 fC |
|---|---|---|---|---|
| tt | 200 | 50 | 20 | 10 |
| ss | 100 | 30 | 15 | 10 |
| ss_cold | 150 | 30 | 15 | 10 |
| ff | 300 | 70 | 20 | 15 |

### ds272__plat_2: shortest capturing pulse (enable high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 175 |
| ss | 285 |
| ss_cold | 240 |
| ff | 125 |

### ds272__plat_2: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes |

Longest phase: 0.001 s (lowest clock, 50 % duty: 500 Hz), the longest tried.

### ds272__plat_2: keeper (current on the storage node, enable low)

| corner | weakest writer that flips Q=1 uA | flips Q=0 uA | strongest 100 ps disturbance held, Q=1 fC | Q=0 fC |
|---|---|---|---|---|
| tt | 200 | 50 | 20 | 15 |
| ss | 100 | 30 | 15 | 15 |
| ss_cold | 150 | 30 | 20 | 15 |
| ff | 300 | 70 | 20 | 15 |

### ds272__pulsegen_1: its own pulse, driving one plat_1

| corner | pulse width ps | plat_1 captures both values | plat_1 shortest capturing pulse ps | margin |
|---|---|---|---|---|
| tt | 288.5 | yes | 155 | 1.86x |
| ss | 485.6 | yes | 245 | 1.98x |
| ss_cold | 484.0 | yes | 215 | 2.25x |
| ff | 189.0 | yes | 105 | 1.80x |

### ds333__dfxtp_tspc_1: shortest capturing pulse (CLK high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 80 |
| ss | 135 |
| ss_cold | 130 |
| ff | 55 |

### ds333__dfxtp_tspc_1: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | NO | NO | NO | NO |

Longest phase: 1e-05 s (lowest clock, 50 % duty: 50000 Hz).

### ds333__dfxtp_tspc_2: shortest capturing pulse (CLK high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 115 |
| ss | 190 |
| ss_cold | 190 |
| ff | 80 |

### ds333__dfxtp_tspc_2: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | NO | NO | NO | NO |

Longest phase: 1e-05 s (lowest clock, 50 % duty: 50000 Hz).

### ds333__plat_1: shortest capturing pulse (enable high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 120 |
| ss | 190 |
| ss_cold | 165 |
| ff | 85 |

### ds333__plat_1: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes |

Longest phase: 0.001 s (lowest clock, 50 % duty: 500 Hz), the longest tried.

### ds333__plat_1: keeper (current on the storage node, enable low)

| corner | weakest writer that flips Q=1 uA | flips Q=0 uA | strongest 100 ps disturbance held, Q=1 fC | Q=0 fC |
|---|---|---|---|---|
| tt | 200 | 70 | 20 | 10 |
| ss | 100 | 50 | 15 | 10 |
| ss_cold | 150 | 50 | 15 | 10 |
| ff | 300 | 100 | 20 | 15 |

### ds333__plat_2: shortest capturing pulse (enable high, 60 ps ramps, 9 fF)

| corner | shortest pulse ps |
|---|---|
| tt | 140 |
| ss | 220 |
| ss_cold | 190 |
| ff | 100 |

### ds333__plat_2: longest clock phase every dynamic node holds, ss 100 C

| phase | 1e-08 | 3e-08 | 1e-07 | 3e-07 | 1e-06 | 3e-06 | 1e-05 | 3e-05 | 0.0001 | 0.0003 | 0.001 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| holds | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes | yes |

Longest phase: 0.001 s (lowest clock, 50 % duty: 500 Hz), the longest tried.

### ds333__plat_2: keeper (current on the storage node, enable low)

| corner | weakest writer that flips Q=1 uA | flips Q=0 uA | strongest 100 ps disturbance held, Q=1 fC | Q=0 fC |
|---|---|---|---|---|
| tt | 200 | 70 | 20 | 15 |
| ss | 100 | 50 | 15 | 15 |
| ss_cold | 150 | 50 | 20 | 15 |
| ff | 300 | 100 | 20 | 15 |

### ds333__pulsegen_1: its own pulse, driving one plat_1

| corner | pulse width ps | plat_1 captures both values | plat_1 shortest capturing pulse ps | margin |
|---|---|---|---|---|
| tt | 219.6 | yes | 120 | 1.83x |
| ss | 341.7 | yes | 190 | 1.80x |
| ss_cold | 361.5 | yes | 165 | 2.19x |
| ff | 146.9 | yes | 85 | 1.73x |
