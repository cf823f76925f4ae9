# drawshift

A standard-cell library for SKY130 (sky130A) and the tool that draws it. Each cell is written
once as a symbolic Tcl dict (`cells/`); the retargeter (`tcl/`, Magic 8.3 Tcl) paints it into a
row template (`templates/`): **ds272**, a 2.72 um row on hd's own `unithd` site that abuts
sky130_fd_sc_hd and takes its device choice (hvt PMOS). Only its inverters and buffers match hd
cell for cell (hd's area, mean delay no worse, leakage within 1.5x, at tt and ss; `make check`
proves it for the parity cells `inv_1 inv_2 inv_4 buf_1 buf_4`). The other cells do not: most
gates are wider than hd's (nand2_1 5 sites against 3; only nand2_2, nor2_2 and a22oi_1 have hd's
width), ten gates are slower (up to 1.08x hd's mean delay at tt), and the sequentials are larger
(dfxtp_1 24 sites against 16, dfrtp_1 29 against 20, plat_1 16 against dlxtp_1's 12); each such
figure is a row of `reports/unmet.md`. **ds333**, a 3.33 um row
with 9 tracks of 0.37 um, a 0.48 um site of our own and lvt NMOS, geometrically compatible with
sky130_fd_sc_hs. Devices take a threshold flavour and gate length per template, cell or column. Every cell is checked in
both rows by DRC (Magic full and the kit's KLayout deck), LVS (netgen against a hand-written
schematic), post-extraction ngspice against a Verilog model, and pin access.

## On a fresh machine of this kind

    make setup    # checks the tools and the kit are there; installs nothing (none needed)
    make          # builds every cell in every template with its views into build/
    make check    # runs every test; ends with "N passed, N failed"

Everything runs on the tools already on the machine (below) and the kit in `$PDK_ROOT`
(default `/opt/pdk`); no package is installed. `make check` runs `make` first. Use
`make -j$(nproc)`; `.ci/run` runs `make -j$(nproc) check`. Measured on a fresh clone on this
machine's 8 cores (`reports/ci_time.md`, written by `checks/ci_time.sh`, which clones the tree
and times `.ci/run`): 57 min end to end, 48 of building (all but a minute of it Liberty: 330
characterizations, 369 CPU-minutes of ngspice: the flip-flops and latches 47 %, the level
shifters 28 %, the logic cells 25 %) and 10 of tests (74 CPU-minutes over 1110 jobs). That run
was of commit ed6a642, whose committed Liberty predated its own characterizer: its three failures
were those views (`liberty.committed_equals_regenerated`, and case c-05's two jobs, which read
them and also met a re-simulation bug fixed since: a leakage-only run judged the output limits
too); the views it regenerated are the ones committed since, and the three pass on them. What
made it shorter than the 75 minutes issue 27 measured: the characterizer runs each logic cell's
smallest slew first and gives every other point a window and step from it (2-2.5x less ngspice
time for the logic cells; tables against a 4x finer reference as close as before); the
flip-flops' and 0.60 V shifters' characterizations start first (`liberty_first`, `make`'s second
pass); block LVS extracts no parasitics (the ds272 test block's extraction 30 s -> 1.3 s, the
same netlist); each routed block is routed once per test run, for its clean job and its faults;
every cell's two contexts are checked in one DRC run per deck and template
(`checks/contexts_gds.py`); the runner starts the longest jobs first and those that wait for a
shared block last; the LEF determinism job builds the cells once more, not twice. The
margin is small: on a slower or shared 8-core machine `.ci/run` can pass 60 minutes, and most
of it is the characterization of the sequential cells and shifters, which no change here made
cheaper (issue 27; `reports/unmet.md`). `make check` prints its build and test shares
(`make check: build N s ..., tests M s`) and each job's CPU seconds (`build/tests/results.txt`,
`checks/stage_times.sh`).

## Cells, each in both rows

inv_1, inv_2, inv_4, buf_1, buf_4, conb_1, ls_conv_lh_1, tap_1, fill_1, fill_2, fill_4 (release 1);
ls_vbuf_lh_1, ls_vbuf_lh_2 (release 2, the thesis' voltage-buffer shifter; `reports/shifters.md`), ls_vbuf_ntv_lh_1
(the same circuit sized for VDDL 0.60 V at ss -40 C, standard Vt) and the lvt input options
ls_vbuf_lvt_lh_1, ls_vbuf_lvt_lh_2 (full swing from VDDL 0.35 V at ss -40 C) and ls_conv_lvt_lh_1; the thesis' regulated
cross-coupled and double-current-limiter shifters ls_rcc_lh_1 and ls_dcl_lh_1 (1.0-1.2 V) and their lvt
options ls_rcc_lvt_lh_1 (0.40-1.2 V) and ls_dcl_lvt_lh_1 (0.80-1.2 V):
`ds272__<cell>` (2.72 um rows, abut sky130_fd_sc_hd) and `ds333__<cell>` (3.33 um rows).
Sizing and why: `docs/sizing.md`. The level shifter's well plan: `docs/templates.md`.

Logic gates (issue 13), each in both rows: nand2_1, nand2_2, nor2_1, nor2_2, nand3_1, nor3_1,
a21oi_1, o21ai_1, a22oi_1, o22ai_1, and2_1, or2_1, a21o_1, o21a_1, clkbuf_1, clkbuf_4, xor2_1,
xnor2_1, mux2_1. ORFS's gcd maps onto them and our flip-flops alone: `reports/gcd_synth.md`.
Each beside its kit cell, arc by arc: `reports/vs_kit.md`. Their areas, delays and leakage where
they miss the kit's: `reports/unmet.md`.

Sequentials (issue 14), in both rows: dfxtp_1, a static master-slave D flip-flop of clocked
inverters (24 sites against hd's 16: `reports/unmet.md`; a site more than its first drawing, so that
its pins keep a met2 column free for the router); against the kit's dfxtp_1 on one bench:
`reports/sequentials.md`. ORFS's gcd now maps its flip-flops onto it too (`reports/gcd_synth.md`).
dfrtp_1, the same latches with an asynchronous active-low reset (RESET_B) on two NAND2 forward
stages (29 sites against hd's 20 and hs's 23: `reports/unmet.md`); gcd's own reset is synchronous,
so only a copy with its reset register made asynchronous maps onto it (`reports/gcd_synth.md`).
The dynamic sequentials (issue 14), in both rows, each with its stated clock and pulse limits
(manifest `limits`, proven by `make check` with `bench/sequentials.tcl` and stated in its Liberty):
dfxtp_tspc_1, dfxtp_tspc_2 (true single-phase clock flops, 13 and 14 sites: every dynamic node holds
a 5 us clock phase at ss 100 C), plat_1, plat_2 (pulsed latches written by NMOS stacks, held by a
keeper) and pulsegen_1 (their pulse generator: driving plat_1, 219-486 ps at tt, ss 100 C and
ss -40 C and 147-189 ps at ff -40 C, 1.73x plat_1's shortest capturing pulse or more at each of
these four corners; its stated limit, 140-600 ps and 1.5x, is proven at all four; its Verilog
model has no delay of its own: the pulse takes no simulated time and its width is the Liberty's);
all on dont_use. The limits hold at tt, ss 100 C, ss -40 C and ff -40 C. Margin tables: `reports/sequentials.md`. Not built yet: the
level-converting lsdff_tspc_1, lspl_1 (`reports/unmet.md`).

## Layout of the tree

| folder | what |
|---|---|
| `templates/` | row templates as data (`ds272.tcl`, `ds333.tcl`); documented in `docs/templates.md` |
| `tcl/` | the retargeter: `schema.tcl` (validation), `geometry.tcl` (symbolic to shapes, one `draw_*` procedure per layer group), `island.tcl` (well islands), `rows.tcl` (the row conventions a cell breaks: bound to upright rows, LEF symmetry), `def.tcl` (the one reader of placed DEFs, and of LEF symmetry and size), `retarget.tcl` (Magic painting, .mag/GDS/LEF; each .mag stamped with its template and its source's SHA-1), `rules.tcl` (rule values), `cells.tcl` (the cell manifests: lists by role), `query.tcl` |
| `cells/` | one folder per cell: `layout.tcl` (symbolic description), `schematic.spice` (hand-written, the LVS reference), `model.v` (behavioural Verilog, power pins under `USE_POWER_PINS`), `manifest.tcl` (role, kit counterparts, VDDL range); `docs/cell-format.md`. Adding a cell is adding a folder |
| `views/` | committed views: `lef/<T>.lef` (ds333 with its SITE; ds272 on the kit's unithd; the contact cuts, mcon and via, in each cell's OBS, so that the router keeps its vias off the cell's own), `lib/<T>_<corner>.lib` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; and `<corner>_vddl0v60`: the level shifters whose stated VDDL range reaches 0.60 V, characterized at VDDL 0.60 V for a near-threshold domain's crossings; and tt_025C_1v20, the two-supply block's VDDL domain at 1.20 V, only the logic cells that domain may hold); their generators `lef/make_lef.tcl`, `liberty/characterize.tcl` (with `liberty/common.tcl`: arcs, Liberty reading, the kit's grids; `liberty/sequential.tcl`: flip-flops' clock-to-Q, setup, hold, pulse widths, recovery, removal, clear; `liberty/dynamic.tcl`: pulsed latches, the pulse generator and the dynamic cells' stated limits) |
| `sim/` | `sim.tcl`, the one simulation layer every ngspice driver uses (namespace `sim`): file helpers, the corner table (tt, ss, ff, ss_cold, tt_lv at 1.20 V, and tt/ss/ff at VDDL 0.60 V), Magic netlist clean-up, `.subckt` ports and devices, the trimmed model deck, the ngspice runner with its log check, Verilog ports and functions |
| `checks/` | runners: DRC (`drc_magic.sh`, `drc_klayout.sh`), `extract.sh`, `lvs.sh`, `sim_vs_model.sh`, `dc_test.tcl`, `no_devices.tcl`, `pin_access.py`, `pin_access_drt.sh`, `place_array.py`, `contexts_gds.py` (every cell's DRC contexts of a template in one GDS), `ci_time.sh` (`.ci/run` on a fresh clone, timed: reports/ci_time.md), `stack_rows.tcl` with `stack_array.sh` and `kit_edge.py` (the stacked-row arrays), `case_c01.sh` with `c01_arrays.py` and `c01_judge.tcl` (case c-01 as given, every cell, its listed misses), `island_stacking.tcl` (the row rule on a placed DEF), `orient_lef.tcl` (a placed DEF's orientations against LEF SYMMETRY and rows), `lef_vs_gds.py`, `lef_antenna.tcl`, `lef_openroad.sh`, `liberty_resim.tcl` (every Liberty entry against its own simulation), `liberty_sta.tcl`, `liberty_sanity.tcl`, `liberty_faults.tcl` (damaged Liberty copies), `compare_views.tcl`, `xor_kit.py`, `models_yosys.sh`, `domain_cross.tcl`, `port_order.tcl`, block sign-off; `faults.tcl` (damaged copies), `view_faults.tcl` (schematic, LEF and Verilog copies with ports swapped or a device scaled), `dc_faults.tcl`, `swing_faults.tcl` and `pin_access_faults.py` (copies just past or inside a limit) |
| `bench/` | ngspice benches: `vs_kit.tcl` (ours against the kit's cells; a gate of several inputs arc by arc), `seq_report.sh` with `seq_vs_kit.tcl` and `seq_energy.tcl` (dfxtp_1 against the kit's, reports/sequentials.md), `vs_kit_liberty.tcl` (the same from the Liberty files), `liberty_vs_kit.sh` (the characterizer on a kit cell), `shifters.tcl` (level shifters: one-session VDDL sweep, temperature, energy, static current, hold), `sequentials.tcl` (the dynamic sequentials' margins: shortest capturing pulse, longest held phase, keeper, pulse margin; `-check` proves the manifests' limits), `shifter_drafts/` (release-2 shifter schematics before layout) |
| `flow/` | the OpenROAD blocks (`run_block.sh` with `DS_DESIGN=block|dual|gcd`: design, Yosys and OpenROAD scripts, merge and sign-off); `platform.tcl`: the flow's cell roles (tap, fills, tie, shifters, driver, dont_use, the router's no-access list) from the manifests; `design/dual.tcl` and `domains.tcl`: the two-supply block and its VDDL domain; `sta_domains.tcl`: STA across both domains; `kit_block.sh`: ORFS's gcd with our cells in the kit's rows; `kit_ref.sh`: ORFS's gcd on the kit's own platforms (the reference row of reports/block.md) |
| `tests/` | `run.sh` (the runner), `lib.sh`, `jobs.d/` (job groups), `cases/` (our own inputs), `fixtures/` |
| `reports/` | `unmet.md` (the one list of figures not yet met, printed by `make check`), `pin_access.md`, `vs_kit.md`, `block.md`, `faults.md`, each made by the `make` target of its name; `shifters.md` (its command inside) |
| `docs/` | templates, cell format, sizing, `refs/` (reference documents, copied by `make refs`) |
| `build/` | everything built (GDS, .mag, extraction, block runs, logs); ignored by git |

## What `make check` proves
For every cell in both templates (see the job names in `build/tests/results.txt`):
- DRC zero errors, Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol, offgrid on): each
  cell between tap cells, each cell in a two-row array with itself flipped in x (these two, of
  every cell, in one GDS per template with one run per deck, each judged on its own:
  `checks/contexts_gds.py`, jobs `<T>.contexts.drc_*`), all cells of a
  template abutted in two mirrored rows (the cells bound to upright rows, below, stand in its
  mirrored row too, as their mirror images: clean, but not a placement their LEF allows), every
  cell inside four stacked, mirrored rows of the kit's own cells (ds272: hd, ds333: hs; kit taps
  at the row ends, diagonal kit neighbours across every rail: `checks/kit_rows.tcl`), and every
  cell in stacked rows that share both rails, as any placer keeping the LEF may put them
  (`checks/stack_rows.tcl`; jobs `<T>.rows_aligned`, `_fx`, `_mixed`, `_kit`): a free cell over
  and under itself (rows N, FS, N) and beside its own flip in x; a bound cell over itself two rows
  up (rows 0 and 2, fill between: the dual block's pair), against every other cell of ours across
  both rails, and against the kit's logic cells across both rails (a row each of nand2_1, inv_4,
  o21ai_1, nor2_1, a21oi_1, dfxtp_1, mux2_1, buf_1 and of the kit cells nearest a row edge,
  upright and flipped in x in turn, then every other single-height kit logic cell; hs
  dlygate4sd3_1 is left out, as it fails Magic's deck on its own, which a job proves).
- Case c-01 exactly as given (`tap CELL tap` in rows N, FS, N, sharing VPWR then VGND), for every
  cell of both templates, bound cells included, in both decks (`checks/case_c01.sh`: one GDS per
  template, each arrangement checked on its own; jobs `<T>.rows_c01.drc_magic`, `.drc_klayout`):
  0 errors for every free cell and for ds272's ls_vbuf_lh_1, ls_vbuf_lh_2, ls_vbuf_ntv_lh_1. It
  fails for 14 cells, all bound to upright rows: the six island shifters of each template (Magic
  1 x nwell.2a and 2 x hvi.5, KLayout 1 x nwell.2a: two VDDL islands across VGND) and, in ds272,
  the lvt options' lvtn (KLayout lvtn.2; ls_vbuf_lvt_lh_1/_2 fail on that alone). Those are
  listed misses: the row "Case c-01 as given" of `reports/unmet.md` lists each cell with its
  Magic/KLayout counts, `make check` prints a MISS line for each with its counts and rules and
  "K listed misses" before its count, and the job fails if a cell fails that the row does not
  list, if a listed cell is clean or its count differs from the row's, or if the row is gone
  (fault jobs `ds272.rows_c01.fault.{listed_clean,unlisted,stale,row_gone,no_command}.drc_magic`,
  and a damaged inv_1 in the arrangement, `<T>.rows_c01.fault.ndev_low.drc_*`).
- Row conventions (docs/templates.md, "Row conventions"): a cell whose edges break one is bound to
  upright rows; its LEF has `SYMMETRY Y`, no X. Such are the level shifters with a well island
  (ls_conv_lh_1, ls_rcc_lh_1, ls_dcl_lh_1 and their lvt options) in both templates, and in ds272
  every other shifter too (hvtp cut round their standard-Vt PMOS, lvtn 0.055 um from VGND). No row
  has room for a well island that could face another across VGND (ds272 would need 0.635 + 0.84 +
  1.27 + 0.19 = 2.935 um for the island alone; ds333, with the strip over its cut, 3.395 um): case
  c-01 is not clean for them (above), and not a placement their LEF allows. Every placement of
  ours keeps the LEF: OpenROAD's own placers keep them in upright rows (jobs `<T>.stacking.placer`,
  with a fault LEF claiming X symmetry caught), and both block flows stand every shifter N in an
  upright row (ds_dual: a pair at one x in shelf rows 0 and 2, fill between; the test block: one
  in every other row). Every DEF the flows write (test block, ds_dual, gcd, ORFS's gcd in the
  kit's rows) and the placer jobs' pass `checks/orient_lef.tcl` (each component in an orientation
  its LEF SYMMETRY allows and in its row's orientation; OpenROAD's check_placement compares
  neither; a bound shifter turned FS where it stands, one moved FS into the mirrored row above,
  and a tap turned FS in an upright row are caught: jobs `block.dual.<T>.fault.*.orient`) and
  `checks/island_stacking.tcl` (bound cells, known from the cell sources, N or FN only, none
  closer than 1.65 um in x to another in an adjacent row; no exception). Every check that reads
  a placed DEF (those two, `checks/block_cells.tcl`, `flow/kit_neighbours.tcl`) reads it with
  `tcl/def.tcl`: statements from `-` to `;`, any `+ SOURCE`, `WEIGHT`, `REGION`, `PROPERTY`,
  `HALO` ... in any order, the count checked against `COMPONENTS n ;`; an unreadable statement,
  a missing placement, a count mismatch or a cut-short section fails the check (jobs
  `block.dual.ds272.fault.garbled.<check>`, the routed ds_dual DEF cut short, with its count one
  off, a placement point without its y and a placement removed, each caught; and the stacking
  cases `<T>.stacking.*`, one with DEF attributes before the placement). Case c-04: the routed ds_dual
  DEF with a shifter moved FS across VPWR from its pair (a), the same with `+ SOURCE USER` on that
  line (b: fails with the same faults as a) and with `+ SOURCE USER` on every bound component (c:
  every bound component judged), jobs `<T>.stacking.c04_{a,b,c}`.
- LVS match (netgen, kit setup) against the hand-written schematic with the template's devices
  (`ds_nfet`/`ds_pfet` resolved by `tcl/schematic.tcl`); tap: its stated shorts; fill:
  no element at all; conb_1: its two resistors. netgen pairs a cell's ports by name only, so
  `checks/lvs.sh` also holds the schematic's `.subckt` line to the layout netlist's port order:
  two ports swapped there alone are caught (nand2_1 A/B, dfrtp_1 D/RESET_B, conb_1 HI/LO,
  ls_conv_lh_1 VDDL/VPWR). Every view lists its ports in the cell's canonical order, that of
  its `layout.tcl` pins: the schematic, both extracted netlists, the LEF view's PINs and the
  Verilog model's signal ports (its supply ports, under `USE_POWER_PINS`, in the kit's VPWR
  VGND VPB VNB order) (`checks/port_order.tcl`; a model and a LEF with two ports swapped are
  caught). The setup's 1 % on W and L, both sides: one device's
  W x1.015 / x0.985 and L x1.013 / x0.987 in a copy of the schematic fail LVS, x1.005 / x0.995
  match (nand2_1; inv_4's W with its four fingers, which netgen adds up; conb_1's resistor L).
- ngspice on the C-extracted netlist at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) agrees with the
  Verilog model (full swing >= 90 % / <= 10 %; a copy of inv_1 whose Y settles at 0.89 x VPWR
  when high, or 0.11 x when low, is caught, at 0.91 / 0.09 x passes: `checks/swing_faults.tcl`);
  flip-flops over a clocked walk (capture of every value, data changing in both clock phases, the clear asserted and released in both) at tt, ss
  and ss -40 C; level shifters at the nominal VDDL (1.2 V, also
  ss -40 C) and at their manifest's minimum at tt, ss and ss -40 C (ls_conv_lh_1 1.05 V, ls_conv_lvt_lh_1
  1.00 V, ls_vbuf_lh_1/_2 0.80 V, ls_vbuf_ntv_lh_1 0.60 V, ls_vbuf_lvt_lh_1/_2 0.35 V, ls_rcc_lh_1 and
  ls_dcl_lh_1 1.00 V, ls_rcc_lvt_lh_1 0.40 V, ls_dcl_lvt_lh_1 0.80 V; below 0.70 V on a cycle 10x longer per 100 mV).
  Level shifters hold X full swing 1 ms with A static at ss 100 C and ss -40 C, at both ends of
  their range (`checks/shifter_hold.sh`); below its range ls_conv_lh_1 must fail it.
  Tap and fill: no current between the rails (< 1 nA); conb_1: within 10 mV of its rail at 100 uA.
  Each limit just past and just inside, sized at test time from the clean cell's own measured
  value (`checks/dc_faults.tcl`): a resistor across the rails of tap_1 and fill_1 giving 1.05 nA
  (caught) and 0.95 nA (passes), the clean leakage included; a resistor in series with conb_1's
  HI, and with its LO, giving 10.5 mV (caught) and 9.5 mV (passes) at 100 uA.
- Pin access >= 2 hit points per signal pin (a copy of inv_1 with Y cut down to exactly 1 hit
  point is caught, to exactly 2 passes: `checks/pin_access_faults.py`), and OpenROAD's detailed
  router finds an access point on every signal pin in every orientation, on our block's and the kit platform's tracks
  (`checks/pin_access_drt.sh`); LEF pins and obstructions lie on the layout (each contact cut, mcon
  and via, an OBS of its own), and every pin's ANTENNAGATEAREA and ANTENNADIFFAREA equal the
  extraction's gate W x L and diffusion area within 1 % (`checks/lef_antenna.tcl`); OpenROAD reads
  the LEF;
  OpenSTA reads the Liberty and times a path through each cell (a flip-flop flop to flop, with
  its library setup and hold times, and recovery and removal on a clear), with no
  max_transition or max_capacitance violation on those paths (0.05 ns input slews, 5 fF
  loads: a limit written too small shows there; one written too large does not). Every entry type of
  every Liberty file (tt, ss, ff, the shifters' VDDL 0.60 V ones, the 1.20 V one) agrees with an
  independent re-simulation of each cell's extracted netlist (`checks/liberty_resim.tcl`: its
  own decks through `sim/sim.tcl`, the same points on every run): every timing arc at the
  middle point of its tables, all four tables within 10 % (1 ps floor), its timing_sense and
  the output's function against the Verilog model, no arc of the model missing; each arc's
  rise_power and fall_power within 10 %; every pin's rise, fall and mean capacitance within
  10 %; every leakage_power and cell_leakage_power within 10 % (1 fW floor) of the DC point of
  its state at a gmin converged for it (ngspice's minimum conductance, 1e-12 S unless set, is
  a convergence aid that put gmin x V on every reverse-biased junction: most of each figure
  before issue 26; `sim/sim.tcl` LEAK_GMIN = 1e-17 S), the re-simulation's own figure moving
  by no more than 1 % (or 1 fW) when gmin falls a further 10x (a flip-flop's or latch's held
  state: its DC point seeded where a capture left it; a dynamic cell's, which has none, the
  average 20-40 ns after the capture); every setup, hold, recovery,
  removal and min_pulse_width table at its fastest-slew point, found by bisection, within 10 %
  or 15 ps; every output pin's limits (issue 30; combinational, level shifter, flip-flop, latch,
  pulse generator alike): its max_transition (the characterizer writes the greatest transition
  of the pin's tables) within 10 % of the transition re-simulated at the grid point where those
  tables hold their greatest value (that arc's tables and powers are compared there too),
  and its max_capacitance (the characterizer's: the largest load it characterized, not a
  physical drive limit) within 10 % of the load of that point, which must be the greatest load
  of the pin's tables. `checks/liberty_sanity.tcl` holds both exactly (to the file's 7
  decimals) on every committed library: max_transition no less than any transition of the pin's
  tables and equal to the greatest, max_capacitance equal to the greatest load. Both checks find
  the greatest with a loop of their own; the characterizer's one "greatest" (`lc::greatest` in
  `views/liberty/common.tcl`, used for every max_transition and max_capacitance it writes) has a
  unit test (`tests/liberty_greatest.tcl`: unequal values ascending, descending, greatest in the
  middle, all orders of four), which fails on copies that return the least or the last value.
  An input's max_transition (the greatest slew of the grid) is written by that helper but
  compared with nothing else. Damaged copies made at test time are caught (case c-02: nand3_1's arc from B
  halved, dfxtp_1's setup and hold exchanged, nand2_1's pin capacitance doubled and its
  leakage x10, inv_1's timing x1.12 and x0.88, every ANTENNAGATEAREA doubled; a swapped rise
  and fall, a flipped timing_sense, dfrtp_1's clear arc halved; case c-05: inv_1's leakage at
  tt and ff and dfxtp_1's at tt as the characterizer gives them at ngspice's default gmin, and
  the re-simulation itself run at that gmin, which finds itself not converged; the case's
  cells, inv_1, buf_1, inv_4 and dfxtp_1, are re-simulated in the committed tt and ff
  libraries by jobs of their own), and a damage just inside each
  limit on both sides passes (timing x1.08 / x0.92; capacitance, leakage and power x1.06 /
  x0.94 against x1.14 / x0.87; setup x1.06 / x0.94; hold +-7 ps against +-23 ps; antenna areas
  x1.005 / x0.995 against x1.02 / x0.98). Case c-03: inv_1 Y's max_transition replaced by the
  least transition of its own tables (min for max) and its max_capacitance doubled (ds272 tt),
  each caught by the re-simulation and by the sanity check (the first also by STA); the same two damages on
  ls_vbuf_ntv_lh_1 (ds333 ss, VDDL 0.60 V), ls_conv_lh_1 (ds272 ss), dfrtp_1 (ds272 tt),
  dfxtp_1 (ds333 ss), plat_1 (ds333 tt) and pulsegen_1 (ds272 ff), each caught by the sanity
  check and by the re-simulation (the flip-flops: one damage each); max_transition x1.12 /
  x0.88 and max_capacitance x1.14 / x0.87 caught, x1.08 / x0.92 and x1.06 / x0.94 pass.
  Committed LEF and Liberty equal the regenerated ones.
- ds272 against hd, cell by cell (inverters and buffers, tt and ss): area no larger, mean delay no
  worse, leakage within 1.5x (`checks/kit_parity.tcl` on the vs_kit bench's results). Each limit
  just past and just inside, on hd's figures as the bench measures them in the job: leakage 1.55x
  (caught) / 1.45x (passes), mean delay 1.01x / 0.99x, area (our macro given hd's size) 1.01x / 0.99x.
- Device flavours and lengths from the format to LVS (an lvt PMOS at L 0.35, `tests/cases/flavour_inv`).
- No cell equals a kit cell (XOR of diff, tap, poly, li1, met1 against every sky130_fd_sc_hd cell).
- The test block (`flow/design/block.v`: buf_1, inv_1, inv_2, buf_4, inv_4, conb_1 and two
  ls_conv_lh_1 fed VDDL on a met2 stripe of its own, both upright, two rows apart, with taps and fills) routes on both row heights
  with 0 DRC and passes merged-GDS DRC and LVS.
- The two-supply block ds_dual (`flow/design/dual.tcl`, `flow/domains.tcl`) on both row heights holds
  every row cell of the library, one instance or more of each, generated from the cell manifests (a new
  cell folder joins it with no other edit): a VDDL band (an OpenROAD voltage domain; its cells' VPWR and
  VPB on VDDL, its own VDDL grid) holding an 8-bit adder and every logic cell, each of its 22 outputs
  leaving through a buf_4 and a level shifter, every shifter cell in one pair (both upright, at one x
  in the shelf's rows 0 and 2, fill between; fed VDDL by a met3 stub per pair from the band, never by
  the shared rails); the VPWR core holding every sequential cell
  (dfxtp_1, dfrtp_1 with its clear from a reset register, dfxtp_tspc_1/_2, plat_1/_2 each on a
  pulsegen_1 of its own) and a register ring of dfxtp_1, clocked through a clock tree of clkbuf_1/clkbuf_4
  (CTS), conb_1 by synthesis, taps and fills by the flow. Gates: every row cell's master is in the routed
  DEF and Verilog (`checks/block_cells.tcl`, naming any cell missing), route DRC 0, Magic and KLayout 0,
  LVS match with VDDL and VPWR as separate nets, every crossing shifted (`checks/domain_cross.tcl`),
  OpenSTA across both domains with the VDDL cells on the tt_lv Liberty (`flow/sta_domains.tcl`). A
  shifter taken out of a crossing is caught by the crossing check, a VDDL cell put on VPWR by LVS, the
  routed netlist without its rarest cell and the routed DEF without fill_1 by the block-cells check.
  The router's no-access list (`flow/platform.tcl`) is empty: dfxtp_1, once on it, was redrawn so that
  D, CLK and Q each keep a met2 column free (`cells/dfxtp_1/layout.tcl`).
- Our cells in a real block of the kit's (`flow/kit_block.sh`): ORFS's own gcd on sky130hd with
  ds272 and on sky130hs with ds333, our views as shipped, every kit buffer, inverter, tie and
  sequential cell on dont_use (gcd's 35 flip-flops are our dfxtp_1, in the kit's rows), ours on
  dont_use marked so in a run-time copy of our Liberty (ORFS's floorplan stage repairs timing before
  it reads DONT_USE_CELLS), run by ORFS's Makefile through finish (run-time files under
  build/kitblock/ only): the router leaves 0 violations, 50 or more of our cells and no kit buffer,
  inverter, tie or sequential cell and none of our dont_use cells are in the final netlist, and the
  kit's KLayout deck and Magic drc(full) report 0 on ORFS's final GDS. buf_1
  with its implants cut back 0.1 um, and (ds272) without hd's hvtp band, merged into the same
  routed block, are caught.
- ORFS's gcd maps with Yosys onto each template's Liberty alone, flip-flops included (`dfflibmap`;
  no kit cell, no generic cell left), reported beside the kit's hd/hs.
- ORFS's gcd on our cells alone (`DS_DESIGN=gcd flow/run_block.sh`: its 35 flip-flops on dfxtp_1, a
  clock tree of clkbuf_1/clkbuf_4) routes on both row heights with 0 DRC and passes merged-GDS DRC
  (Magic and KLayout 0) and LVS (`block.gcd.<T>`; reports/block.md beside ORFS's own run on the kit).
- Every sequential cell (by its manifest: ff, latch or pulse) with the clock of one stage cut is
  caught by the clocked model check (a pulse generator: by its stated pulse width), with its data
  input and output swapped in its schematic by LVS; a pulsed latch without its keeper by the
  low-frequency hold bench. Each dynamic cell's stated limits hold at tt, ss 100 C, ss -40 C
  and ff -40 C (`<T>.<cell>.limits`).
- No behavioural model carries a delay of its own (`checks/models_yosys.sh`; a copy of buf_1's
  with one is caught); the pulse generator's model, driving each latch's model in Icarus, has the
  latch take D at every rising clock and hold between (`tests/cases/pulse_latch.sh`; a copy whose
  pulse no latch sees is caught).
  Latches and pulse generators are timed in OpenSTA (latch to latch) and re-simulated too.
- a21oi_1 and a22oi_1 with A1 and B1 swapped, and mux2_1 with A0 and A1 swapped, are caught: in the
  schematic by LVS, in the layout by the model check.
- dfrtp_1 with RESET_B cut from its master stage (manifest `faults`, the cell's own faults beside
  every sequential cell's) is caught by the clocked model check, only by the clear released while
  CLK is high.
- Every check catches a damaged copy made at test time (`reports/faults.md`). Each limit above
  stated with a number has a damage just past it that must be caught and one just inside that
  must pass (jobs `*.fault.*` and `*.inside.*`, sized at test time from the clean cell where the
  limit is on a measured value), except these, whose faults are far past their limit and which
  have no case near it yet: a level shifter's 1 ms hold (`checks/shifter_hold.sh`; ls_conv_lh_1
  below its VDDL range fails it), a dynamic cell's stated limits (`<T>.<cell>.limits`; a stage's
  clock cut, a latch's keeper taken out), the Liberty re-simulation's 1 ps floor on timing (the
  15 ps floor on constraints has its pair, on hold), and the kit block's "50 or more of our
  cells". The stage times are printed at the end.
- The tree: every manifest is valid and damaged ones are rejected naming the cell and field; a
  fresh parallel build makes every cell and view (in CI the check's own first build, which starts from an empty tree; elsewhere a copy of the tree built with `make -j$(nproc)`); a copy of `cells/inv_1/` under a new name
  goes through retarget, DRC, LVS, simulation, LEF and Liberty with no other file edited.
- At its end `make check` prints `reports/unmet.md`, then the listed misses (a MISS line each, from
  the jobs that passed with them: case c-01's failing cells, as the unmet row lists them) and
  "K listed misses", then `N passed, N failed`.

## Reports
`make reports/vs_kit.md reports/pin_access.md reports/block.md reports/gcd_synth.md reports/faults.md` (faults after a
`make check`). The views are regenerated into `build/` by `make`; `make views` copies them into
`views/` for a commit.

## Choices
- Liberty is characterized by our own Tcl driver of ngspice (`views/liberty/`), not CharLib: it
  needs multi-rail cells (VDDL on the level shifter), the kit's grids and the C-only extracted
  netlists, and it is small enough to read; one ngspice session per cell and corner.
- One simulation layer (`sim/sim.tcl`): the characterizer, the model check, the DC tests and
  the benches share one corner table, one netlist clean-up, one trimmed model deck and one
  ngspice runner, so a fix or a corner is made once. `ss_cold` (section ss, 1.60 V, -40 C,
  VDDL 1.08 V) is in the table for the model checks; there is no Liberty view of it yet.
- A level shifter's Liberty edges are each simulated from the DC state at the input's previous
  level (an input held long), not one edge after the other: the limiter and mirror nodes on its
  VDDL side creep for microseconds after an edge, so a table from back-to-back edges missed the
  re-simulation by 7-23 %. Other cells keep one run per point, their edges 2-16 ns apart.
- Extracted netlists list their coupling capacitors in one sorted order (`checks/extract.tcl`):
  Magic's order changes from run to run, and that alone moved a flip-flop's hold time by 13 ps
  between two builds. Same sources, same Liberty, on any build.
- Sequential constraints are found by bisection inside one ngspice session, steps of at most
  20 ps: the former three sweeps with 50 ps steps put a capture boundary near metastability up
  to 15 ps early (dfxtp_1's hold at tt). `checks/liberty_resim.tcl` found a level shifter's
  internal power without its VDDL energy (3-23 %).
- Leakage (issue 26) is the DC point of each state at ngspice's gmin 1e-17 S (`sim/sim.tcl`
  LEAK_GMIN; ngspice's default, 1e-12 S, was most of every figure: ds272 inv_1 tt `!A` 3.445 pW
  against 0.205 pW converged), each state solved alone (`sim::leak_dc`: one op holding several
  states' instances at that gmin failed at ff -40 C for a few cells and ngspice's fallback then
  left every instance unsettled) with the gear method (ngspice's last fallback, a transient
  op, then ends settled). 1e-17 and not lower: at 1e-19 and 1e-20 ngspice found no operating
  point for some cells at ff -40 C. A flip-flop's, latch's or pulse generator's held state is
  first set up by a transient (a capture), then solved at DC with every node seeded where the
  transient left it: the average of the held phase 20-40 ns after the capture, the former
  figure, is no leakage (a clock edge leaves the node between two off transistors of a clocked
  stage up to 0.18 V past a rail, and it settles for microseconds: dfxtp_1 tt 37.8 pW averaged,
  13.7 pW at DC; plat_1, whose keeper holds its state, 0.776 nW averaged, most of it with its
  enable held high, 7.1 pW at DC). A cell whose DC point loses a state it held (a dynamic node:
  the TSPC flops) keeps that average, at the same gmin, with reltol 1e-7 and abstol 1e-16 (with
  ngspice's defaults the average depended on the step).

## Tools (tested with)
magic 8.3.629, netgen 1.5.321, KLayout 0.30.8 (with its Python module `klayout.db`, already in the
machine's python3), ngspice-45, Icarus Verilog 13.0, Yosys, OpenROAD 26Q2, OpenSTA, Tcl 8.6.
Kit: sky130A under `$PDK_ROOT`.
