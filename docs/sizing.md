# Device sizing of release 1 (VDDH = 1.8 V)

Every cell is written once (`cells/<cell>/layout.tcl`) and must fit the smaller row, so widths are bounded by
ds272's device rows: wn <= 0.65, wp <= 1.00 um (ds333 allows 0.715 / 1.25 but uses the same
description). All gates are L = 0.15 um (a column may take a longer `l`). Measured results against the kit's hd cells, post
extraction and in one ngspice session per cell: `reports/vs_kit.md` (`make reports/vs_kit.md`).

## Device types

Each template sets the flavour per device type (`vt` in templates/<T>.tcl, docs/cell-format.md);
a cell or a column can override it.

| Template | Choice | Why | Cost |
|---|---|---|---|
| ds272 | PMOS `pfet_01v8_hvt` under hd's hvtp band, NMOS `nfet_01v8` | the kit's hd choice: a library for low-power design must not buy speed with leakage. With standard-Vt PMOS inv_1 leaked 186x hd's at tt with A=1 (release 1); now the inverters and buffers are within 1.03x of hd at tt and ss and the gates within 0.79..1.40x (VPWR + VPB, mean over the input states; `reports/vs_kit.md`) | the inverters' and buffers' rising edges as hd's (the 0.76x tpLH of release 1 is gone) and their delays equal hd's or better (table below); ten gates are slower than hd's, up to 1.08x (`reports/unmet.md`) |
| ds333 | NMOS `nfet_01v8_lvt`, PMOS `pfet_01v8`, as hs | hs's choice (lvtn over its NMOS, no hvtp); its lvtn stays inside the row edge, which is why ds333's n row starts at 0.37 | ds333 leaks far more than hd; it is compared with hs (`reports/vs_kit.md`, ratios of the ds333 rows to hs): at hs's area or less its inverters and buffers are 1.04..1.18x hs's mean delay with the same widths as ds272 (reports/unmet.md: what wider devices would give) |
| ls_conv_lh_1 MP0, MP1, MP2 (both) | `pfet_01v8`, fixed by the cell (`vtn standard`, `vtp standard`) | MP0, the VDDL input inverter's PMOS, sees only VDDL on its gate; with hvt MP1/MP2 QB rose too slowly at ss -40 C for X to fall within the model check's cycle (2 of 5 vectors unsettled) | ds272 cuts its hvtp band round MP1/MP2 (band_pieces: the gates plus 0.18 each side); the band still reaches both cell edges |

## Widths and density (ds272, hd's own areas)

Columns at the rules' minimum pitch (`pitch min`: contact to gate 0.215 um, licon/2 + licon.11 +
poly/2) put each cell into hd's width: inv_2 in 3 sites, inv_4 in 5, buf_1 in 3, buf_4 in 6
(release 1: 4, 6, 6, 9). What makes the room:

- the input's poly contact and pin bar sit in the middle of the first supply column, whose contacts
  keep to the rail ends (`reach rail`): no column of its own;
- buffers turn stage 1 round so that both stages share one supply contact: n1 at the left column,
  joined round the input pin by a li1 loop (`strap split`, wires at the new levels nx/px) that
  crosses the shared supply column just past its single-licon contacts (`reach contact`);
  n1's poly contact sits on its first gate with its li1 widened sideways (`pad x`);
- pins reach over to the nearest li1 track (the columns are off the track grid): every input
  keeps 2 hit points, every output 3 or more (reports/pin_access.md);
- buf_1's X cannot pass its own column's middle (n1's poly contact is there): a met1 wire joins
  its n and p contacts, and its pin is the p-side strap. This is the only met1 in a logic cell.

| Cell | Devices (w in um) | Why |
|---|---|---|
| inv_1 | P 1.00, N 0.65 | the full ds272 rows: one finger, hd's inv_1 devices |
| inv_2 | 2 x (P 1.00, N 0.65) | two fingers sharing the supply contacts |
| inv_4 | 4 x (P 1.00, N 0.65) | four fingers |
| buf_1 | both stages P 1.00, N 0.52 | one shared diffusion takes one width per row. N 0.52 as hd: the nfet_01v8 model is binned by width, and 0.58 or 0.60 leak 1.8x more at ss (1.5x the whole cell); P 1.00 buys the delay back (hd: 0.79) |
| buf_4 | stage 1 and stage 2 P 1.00, N 0.65 (1 + 4 fingers) | a stage ratio of 4, input as inv_1 |
| conb_1 | two res_generic_po, 0.33 x 0.10 | the narrowest poly with a licon (0.17 + 2 x 0.08); the body 0.10 long: the tie stays within 2.05 mV of its rail at 100 uA (`checks/dc_test.tcl tie`, ss), far inside the stated 10 mV |
| ls_conv_lh_1 | MP0 0.42 (island, on VDDL, standard Vt), MN0 0.65; MN1, MN2 0.65; MP1, MP2 each two 0.42 gates in series; MP3 1.00, MN3 0.65 | the pull-downs as wide as the row allows and the cross-coupled PMOS weak (minimum width, twice the length by two gates in series; standard Vt): the pull-down, driven only to VDDL, has to overpower a PMOS driven to VDDH. MP0 is held to 0.42 by the island's height in ds272 (templates.md). The output inverter is inv_1 |

Measured against hd (`make reports/vs_kit.md`, tt, ds272, mean of tpLH and tpHL; leakage VPWR + VPB,
worse input state):

| cell | area | tpLH / tpHL | leakage tt / ss |
|---|---|---|---|
| inv_1 | 1.00x | 1.00x / 1.00x | 1.00x / 1.00x |
| inv_2 | 1.00x | 0.99x / 1.00x | 1.00x / 1.01x |
| inv_4 | 1.00x | 0.98x / 0.98x | 1.00x / 1.01x |
| buf_1 | 1.00x | 0.88x / 0.96x | 1.03x / 1.05x |
| buf_4 | 1.00x | 1.00x / 1.00x | 1.00x / 1.01x |

## Logic gates (issue 13)

| Cell | Devices (w in um) | Why |
|---|---|---|
| nand2_1, nand3_1 | every P 1.00, every N 0.65 | the kit's hd widths; the series NMOS share one diffusion |
| nor2_1, nor3_1 | every P 1.00, every N 0.65 | as the kit's hd cells (its series PMOS are 1.00 too) |
| a21oi_1, o21ai_1 | every P 1.00, every N 0.65 | as the kit's hd cells (o21ai_1's B1 PMOS is 0.70 there) |
| and2_1, or2_1 | the nand2/nor2 stage and the inverter all P 1.00 / N 0.65 | one diffusion for both stages asks one width per side; the kit's first stage is 0.42, so our input capacitance is higher |
| a21o_1, o21a_1 | every P 1.00, every N 0.65 | the a21oi/o21ai stage and an inv_1-sized inverter |
| xor2_1, xnor2_1 | every P 1.00, every N 0.65 | as the kit's hd cells: a nor2 (nand2) and an a21oi (o21ai) on the gate's output, ten devices |
| mux2_1 | Sb inverter and both tristate inverters P 0.42 / N 0.42, output inverter P 1.00 / N 0.65 | as the kit's hd mux2_1; the split select gates' pp contacts need 0.42 PMOS beside them |
| clkbuf_1, clkbuf_4 | every stage P 1.00 / N 0.42 (clkbuf_4: 4 fingers in stage 2) | equal rise and fall: with standard-Vt PMOS, inv_1's 1.00 / 0.65 rises 1.6x slower than it falls (its Liberty at tt); the kit's clkbuf_4 uses 1.00 / 0.42 too |

## What the level shifter reaches

With these widths `ls_conv_lh_1` reaches full swing (X >= 90 % / <= 10 % of VPWR) down to
VDDL = 0.95 V at tt and ss in ds272 (hvt PMOS) and 0.85 V in ds333 (lvt NMOS) (the vs_kit
sweep; a 10 ns cycle: at this VDDL the check is of swing, not speed). `make check` runs the model check at 1.2 V (2 ns cycle) and at its stated 1.05 V (ss -40 C needs it in ds272; 0.95 V passes at tt and ss):
`checks/sim_vs_model.sh build/<T>/ext/<T>__ls_conv_lh_1_pex.spice <T>__ls_conv_lh_1
cells/ls_conv_lh_1/model.v ls_conv_lh_1 tt|ss OUT vddl=0.90 period=10n` shows the failure at 0.90 V.
The weak pull-ups cost the falling output: tpHL is 705 ps at tt in ds272 (1.43x the kit's
lsbuf, which buffers its output) while tpLH is 265 ps (0.89x; the output inverter's PMOS is hvt)
(reports/vs_kit.md). The conventional design is
limited by the ratio fight (thesis, section 2.1); going lower or faster needs a current-limited
design, which release 2 brings.

## Area

In ds272 the inverters and buffers have hd's areas (above); most gates and every sequential cell do not (nand2_1 5 sites against 3, dfxtp_1 24 against 16: the rows of `reports/unmet.md`). ls_conv_lh_1 is 22 single-height sites, its own well taps included; 1.27 um of nwell space on both sides
of its VDDL island is the largest part of that.

# Release 2 level shifters

ls_vbuf_lh_1, ls_vbuf_lh_2, ls_vbuf_ntv_lh_1, ls_rcc_lh_1, ls_dcl_lh_1 and the lvt options
ls_vbuf_lvt_lh_1, ls_vbuf_lvt_lh_2, ls_conv_lvt_lh_1, ls_rcc_lvt_lh_1 and ls_dcl_lvt_lh_1 are laid out
(`cells/`, both rows); the others are pre-layout drafts (`bench/shifter_drafts/`). Measured with
`bench/shifters.tcl`, on the extracted netlists for the laid-out cells and on the draft schematics
for the rest; tables in `reports/shifters.md`. Each schematic's header says which text it was
rebuilt from and maps every device to the source's names. The std-Vt cells use L = 0.15 only,
the lvt ones the lengths below (column `l`, docs/cell-format.md).

Stated VDDL ranges (manifest `vddl`), each checked after extraction at tt, ss 100 C and ss -40 C by
`make check` (`checks/sim_vs_model.sh`; a 10 ns cycle at and above 0.70 V, below it the check's
own cycle, 10x longer per 100 mV): ls_conv_lh_1 1.05-1.2 V, ls_conv_lvt_lh_1 1.00-1.2 V,
ls_vbuf_lh_1/_2 0.80-1.2 V, ls_vbuf_ntv_lh_1 0.60-1.2 V, ls_vbuf_lvt_lh_1/_2 0.35-1.2 V,
ls_rcc_lh_1 1.00-1.2 V, ls_rcc_lvt_lh_1 0.40-1.2 V, ls_dcl_lh_1 1.00-1.2 V, ls_dcl_lvt_lh_1 0.80-1.2 V
(0.95, 0.35, 0.95 and 0.75 V fail at ss -40 C). The
minima are the lowest values that pass at ss -40 C in both rows (ls_conv_lh_1 1.00 V fails in
ds272, ls_vbuf_lh_1 0.70 V fails: `make check` keeps that as the fault job
`<T>.fault.below_vddl_min.sim_ss_cold`; ls_vbuf_ntv_lh_1 passes the check at 0.55 V and fails
it at 0.50 V, but the sweep bench's shorter window stops it at 0.60 V, which is what it states).

## ls_vbuf_lh_1 / _2 (thesis ch. 3, 11 transistors + fingers): the best shifter

| Device | Size (w x L, um) | Why |
|---|---|---|
| M1 (PMOS diode) | 0.42 x 0.15 | small: its Vsg is large for the reference current, so M5 (same gate) sees more drive |
| M5 (mirror) | 2 x 1.00 x 0.15 | mirror gain 4.8 onto Q2; 1.0 (one finger) gave ss -40 C 0.90 V, two fingers 0.80 V |
| M2 | NMOS 0.65 x 0.15, gate Q4 | **changed from the thesis** (a PMOS gated by Q2 between M1 and M3): with the PMOS the reference stops when Q2 = VPWR - 2 abs(Vtp) (0.8 V at tt, about 0.5 V at ss 1.60 V -40 C, where it never switched); as an NMOS gated by the buffer's Q4 it stops only once the buffer has switched, so Q2 is rail to rail and nothing flows statically. tt 1.2 V tpLH went 397 -> 226 ps |
| M3 (input, gate A) | 2 x 0.65 x 0.15 | the VDDL-driven pull-down: the full n row, two fingers |
| M4 (pass, gate VDDL) | 0.65 x 0.15 | discharges Q2 into A when A falls; off (Vgs = 0) when A is high |
| M6/M7 (C-element pull-up) | 0.42 x 0.15 each | with Q2 now full swing there is no fight; minimum width. M6 at L 0.5 (tried) was only needed while Q2 stopped at 0.8 V |
| M8 (gate A) / M9 (gate Q2) | 2 x 0.65 / 0.65 | M8 wide as in Table 3.1 (it sees only VDDL) |
| M10/M11 | 1.00 / 0.65 (_2: two fingers each) | inv_1 / inv_2 drive |

lvt option, laid out as **ls_vbuf_lvt_lh_1** (20 sites, as ls_vbuf_lh_1): M3, M4, M8 as
nfet_01v8_lvt at **L = 0.5**, one finger each for M3 and M8 (with two, the long gates, two slots
from each contact by licon.11, need 21 sites, and three such cells in a row between taps break
LU.2 in ds333), M9 lvt as well (lvtn.3b keeps a standard gate 0.415 um from an lvt one along a
diffusion), both C-element stacks turned over (M7/M8, gate A, at the rails on M3's VGND column;
M6/M9 at Q4) and M7 at L 0.5 (it shares M8's poly line). Extracted, both rows: full swing down to
0.35 V at ss -40 C and 0.25 V at tt and ss 100 C (`tclsh bench/shifters.tcl -src ds272 -what sweep
ls_vbuf_lvt_lh_1`); one finger costs nothing in the limit (0.35 V with two, pre-layout) but the
turned-over NMOS stack slows tpHL at 1.2 V, tt (extracted 321 / 618 ps). M4 at L 0.15 (two slots
less) gave 0.50 V at ss -40 C: kept at 0.5. **ls_vbuf_lvt_lh_2** is ls_vbuf_lvt_lh_1 with a second
output finger (M10B/M11B), laid out as ls_vbuf_lh_2 is to ls_vbuf_lh_1 (its own supply column,
Q4's poly contact right of it): 21 sites. A cell wider than 2/3 of the tap distance abuts two to
a run between taps (`checks/tap_row.tcl`), which keeps LU.2 in ds333. Extracted, both rows:
full swing down to 0.40 V at ss -40 C in the sweep bench (0.35 V in the model check's longer
cycle, which `make check` proves at all three corners) and 0.25 V at tt and ss 100 C; at 1.2 V,
tt 335 / 728 ps (ds272; `tclsh bench/shifters.tcl -src ds272 -what sweep ls_vbuf_lvt_lh_2`).
Draft figures: At ss -40 C and
Vgs 0.4 V an lvt nfet carries 0.52 nA/um at L 0.15 but 1.73 nA/um at L 0.5 (reverse short-channel
effect; std nfet: 0.04 / 0.10 nA/um; `build/` probe, the same kit models): with L 0.5 and two
fingers the ss -40 C limit went 0.55 V (L 0.15, one finger) -> 0.35 V (L 0.35, one finger) ->
0.25 V. PMOS stay standard-Vt.

Leakage: with A low, the off PMOS M5 (2 um) and M10 leak: extracted ls_vbuf_lh_1 draws 873 pA
from VPWR+VPB at tt against the kit lsbuf's 3.51 pA (249x; `make reports/vs_kit.md`). The target
(<= 2x kit) needs hvt PMOS: the bench's hvt what-if of the same layout draws 5.03 pA (1.43x); it
waits for the flavour format and is listed in reports/unmet.md.

Layout (ls_vbuf_lh_1 20 sites, 9.20 x 2.72 um = 25.0 um2 in ds272; ls_vbuf_lh_2 21 sites: Q4's
poly contact stands right of the output inverter in both, so that no met1 crosses X's pin and the
router reaches it, and ls_vbuf_lh_2's second finger then needs a supply column of its own and a
diffusion break before M3A). VDDL drives only M4's
gate, so there is no well island and no cell tap (ls_conv_lh_1 needs both, 22 sites): VDDL is a
met1 pin of its own at the left end, over M4's poly contact. What sets the width is the poly: each
gate net joins its gates by one poly jog at pc_y, so the gates stand in blocks by net (VDDL | Q1 |
Q4 | A | Q2), and the Q1 block (p-only gates) leaves the n row under it empty; each poly contact
also needs its two neighbouring slots free of signal contacts. Extracted against the draft at
VDDL 1.2 V, tt (`reports/shifters.md`): tpLH / tpHL 231 / 376 ps against 165 / 246 ps; the VDDL
limits are unchanged (0.25 V at tt and ss 100 C, 0.80 V at ss -40 C). The manifests state
min 0.80 V: the lowest VDDL at which `checks/sim_vs_model.sh` (10 ns cycle) passes at ss -40 C
in both rows (0.70 V passes at tt and ss 100 C, 0.65 V fails).

ss -40 C below 0.80 V, standard Vt, L 0.15: more fingers do not buy the 100 mV the target
(0.60 V) needs. On the schematic (`bench/shifters.tcl -src DIR -what sweep -corners ss_cold`
on copies with fingers added), M3 x4, M5 x4, M4 x2, M9 x2 and M3 x4 with M5 x4 all still stop at
0.80 V; M4 x2 only shortens tpHL at 0.80 V (1.6 -> 1.06 ns). At 0.70 V X no longer falls within
the 10 ns half period, at 0.60 V it no longer rises either: the subthreshold currents fall faster
than the window grows at -40 C.

## ls_vbuf_ntv_lh_1: the standard-Vt shifter down to VDDL 0.60 V at ss -40 C

ls_vbuf_lh_1's circuit (schematic.spice names the devices) with other sizes, in 24 sites (ls_vbuf_lh_1
stays at 20 for its area and its speed at 1.2 V):

| Device | Size (w x L, um) | Why |
|---|---|---|
| M3 (input, gate A) | 3 x 0.65 x **0.18** | the nfet_01v8 model at ss -40 C, Vgs 0.6 V, Vds 0.8 V, W 0.65 carries 14.5 nA at L 0.15, 27.9 nA at L 0.18 and 37.6 nA at L 0.25 to 0.35 (reverse short-channel effect in the binned model; an operating-point probe by hand, not in the repo). L 0.18 is the longest gate that keeps one slot (0.23 um) from a contact in ds272 (licon/2 + licon.11 + L/2): no slot is lost |
| M4 (pass, gate VDDL) | 2 x 0.65 x 0.18 | sets tpHL at low VDDL (it discharges Q2); L 0.25-0.5 on one finger was slower than two at 0.18 |
| M8 (C-element, gate A) | 4 x 0.65 x 0.18 | pulls Q4 down once Q2 is high; with three the 0.70 V step (10 ns window) failed after layout |
| M5 (mirror) | **1** x 1.00 x 0.15 | one finger (ls_vbuf_lh_1: two): half the drain charge on Q2 and half the current left in M5 when A falls right after a rise (Q1 has not yet recovered), which M4 has to overcome; the rise does not slow (what-if on the extracted netlist with M3 x4, M8 x4, M4 x2: the 0.70 V step passes with one M5 finger, 3.1 / 6.4 ns, and fails with two) |
| M7 | 0.42 x 0.18 | shares M8D's poly line |
| M1, M2, M6, M9, M10, M11 | as ls_vbuf_lh_1 | |

Both C-element stacks are turned over as in ls_vbuf_lvt_lh_1 (M8/M7 at the rails, M9/M6 at Q4),
and the four M8 fingers start their n diffusion on n2, so it stands apart from M3's. The width is
set by the hvtp band that ds272 cuts round the standard PMOS: at 21 to 23 sites the band corners of
the cell and of its flipped copy across the rail come 0.05-0.3 um apart diagonally (hvtp.2); 24
sites place M7/M6 where they do not. Two M4 fingers share their Q2 drain between two A sources;
that drain reaches the Q2 met1 by an li1 riser under the A wire.

Extracted, both rows (`tclsh bench/shifters.tcl -src ds272 -what sweep ls_vbuf_ntv_lh_1`): full swing
down to **0.60 V at ss 1.60 V -40 C** (0.70 V: 3.9 / 6.5 ns in the 10 ns window; 0.60 V: 35 / 54 ns
in 100 ns) and 0.25 V at tt and ss 100 C; at 1.2 V, tt 206 / 383 ps (ls_vbuf_lh_1: 231 / 374). The
model check proves 0.60 V at tt, ss 100 C and ss -40 C and the 1 ms hold at 0.60 and 1.2 V.
How the sizes were found: what-ifs on ls_vbuf_lh_1's extracted netlist with devices resized or
added (build/ only), then the layout, measured again after extraction. Tried and dropped: a PMOS
resetting Q1 to VPWR while Q4 is low (M5 then fully off when A falls; tpHL better, but Q1 starts
the next rise from VPWR and tpLH at 0.65 V went 6.6 -> 22.8 ns); M2 and M3 swapped in their stack
(N no longer precharged; passes 0.60 V in the what-if with less margin at 0.70 V); M1 at L 0.3
(tpLH better, tpHL worse through M5).

## What ss -40 C does to the thesis' limiter topologies (standard PMOS)

At ss 1.60 V, -40 C a diode-connected pfet_01v8 drops 0.85 V at 100 nA (0.42 um; nfet_01v8 0.73 V;
pfet_01v8_lvt at L 0.35 0.51 V; a DC probe of the kit's ss models), so VDDH is less than two PMOS
thresholds. Every node a limiter holds up or lifts stops a threshold short of its rail, and a
device gated by such a node gets 0.75 V of drive: in the drafts the rcc and rowcm never switched at
ss -40 C and dcl's output stopped at 1.06 V. The laid-out rcc and dcl keep the thesis' devices and
gate each one by a node that reaches its own on-rail (schematic headers). lvt PMOS would restore
the drafts' gating (pre-layout, lvt diodes and output PMOS made the rcc switch at ss -40 C), but the
rows cannot hold them: a p-row PMOS's lvtn, grown 0.18 round the gate, ends 0.055 from the VPWR edge
(seen: KLayout lvtn.2, 0.11 um, against the mirrored row of the abut context; and Magic's lvtn.9
asks 0.74 um from an lvt to an hvt PMOS, where hd's stand 0.47 um away across the rail): that needs
the retargeter to carry an lvt band to the row edge, as hvt needs in ds333 (reports/unmet.md).

## ls_rcc_lh_1 / ls_rcc_lvt_lh_1 (thesis 2.5, 12 transistors)

| Device | Size (w x L, um) | Why |
|---|---|---|
| MPI / MNI | 0.42 / 0.65 | ls_conv_lh_1's input side as it is (island PMOS held to 0.42) |
| MN1, MN2 (gates A, INB) | 0.65 | the full n row |
| MP1, MP4 (gates A, INB: the regulation) | 0.65 | as the draft's reading; at VDDL 1.2 V their Vsg is 0.4-0.6 V, so the side being pulled down has almost no pull-up |
| MP2, MP5 (cross-coupled) | 0.65, **gates Q4 / Q1** (the diode bottoms) | the draft's Q3 / Q2 sit 0.85 V above ground when low at ss -40 C; Q4 / Q1 go to 0 V |
| MP3, MP6 (limiter diodes) | 0.65 | 0.42 left Q1 rising too slowly for the 2 ns model-check cycle at ss -40 C |
| MP7 / MN3 (split output) | 1.00 / 0.42, **gates Q1 / Q2** (swapped) | Q1 is 0 V when A is high (MP7 at full drive), Q2 is VPWR when A is low (MN3 at full drive); each is off only a diode drop from its rail while the other drives X; MN3 is minimum width so that, half-on, it does not pull X below 90 % |

Extracted (ds272; ds333 alike, `reports/shifters.md`): tpLH / tpHL 183 / 640 ps at 1.2 V, tt; full
swing down to 0.30 V at ss 100 C and 1.00 V at ss -40 C (at tt 0.70 V misses the 10 ns window while
0.65-0.35 V pass again). The input inverter on VDDL limits ss -40 C (INB reaches 0.52 V at VDDL
0.90 V). Static: 0.35 / 0.31 nA from VPWR at tt with A low / high (`reports/shifters.md`; 0.48 nA at ngspice's default gmin, issue 26). 27 sites (ds272 12.4 x 2.72 um).

lvt option (31 sites): MNI, MN1, MN2 nfet_01v8_lvt at L 0.5 and MPI pfet_01v8_lvt at L 0.35 (the
island), laid out on ls_conv_lvt_lh_1's input side; MP1 / MP4 stay standard (no lvt PMOS in the
rows). Extracted: full swing down to 0.25 V at tt and ss 100 C, 0.45 V at ss -40 C in the bench's
window (10 us at 0.40 V) and 0.40 V in the model check's own 20 us cycle (the manifest's minimum;
0.35 V fails). The lvt pull-downs leak from VDDL with A high (2.2 nA at 1.2 V, tt).

## ls_dcl_lh_1 / ls_dcl_lvt_lh_1 (thesis 2.4, 12 transistors)

| Device | Size (w x L, um) | Why |
|---|---|---|
| MPI / MNI | 0.42 / 0.65 | ls_conv_lh_1's input side |
| MN3, MN6 (gates A, INB) | 0.65 | the full n row |
| MN1, MN2 (NMOS diodes), MN4, MN5 (starting current) | 0.65 (0.42 in the draft) | one width with their diffusion; wider diodes lower A1's low level |
| MP1, MP2 (cross-coupled) | 0.42 | split gates with MN4 / MN5 (one poly line each); a pp contact wants a 0.42 PMOS |
| MP3 / MN7 (output, **split**) | 1.00 / 0.65, gates Q1 / A1 | the draft's inverter on Q1 saw Q1 high only at A1 - Vtn (0.77 V at ss -40 C): X stopped at 1.06 V. Q1 is 0 V when A is high, A1 is VPWR when A is low |

Extracted (ds272): tpLH / tpHL 241 / 552 ps at 1.2 V, tt; full swing down to 0.80 V at tt and ss
100 C and 1.00 V at ss -40 C; the reduced swing the thesis criticises remains in the limiters
(Q1 high = A1 - Vtn): 122 nA from VPWR at tt with A low, 40 nA with A high. 26 sites.

lvt option, **ls_dcl_lvt_lh_1** (31 sites, on ls_conv_lvt_lh_1's input side): MNI, MN3, MN6
nfet_01v8_lvt at L 0.5, MN4, MN5 at L 0.35 (at 0.5 their lvtn comes 0.365 um from the standard
diodes MN1 / MN2 three slots on, lvtn.3b wants 0.41; lvt diodes instead opened a gap at tt
0.50-0.70 V), MPI pfet_01v8_lvt at L 0.35. MP1 / MP2 share the split gates' poly lines, so they are
standard PMOS at L 0.35. Extracted: full swing down to 0.30 V at tt, 0.25 V at ss 100 C, 0.80 V at
ss -40 C (the manifest's minimum; 0.75 V fails); 306 / 835 ps at 1.2 V, tt (ds272).

## ls_rowcm_lh_1: not laid out

In the thesis' topology the output PMOS MP5 is gated by Q2, which the limiter diode MP3 holds a
PMOS threshold above Q3 (0 V) when A is high. The draft (pass transistor on its own node Q4)
holds two diode drops in its reference branch (1.7 V > 1.6 V) and never conducts at ss -40 C: X
does not follow A (VDDL 1.2 V, 10 ns half periods: 0.17 / 0.47 V at the ends of the high halves,
0.26 / 0.90 V at the ends of the low ones; `tclsh bench/shifters.tcl -src
bench/shifter_drafts -what sweep -corners ss_cold ls_rowcm_lh_1`). What-ifs on copies (not
committed): with the pass transistor on the output node (another reading of the text) it works at
tt and ss at 1.2 V, but at ss -40 C Q2 stops at 0.88 V, MP5's Vsg is 0.72 V, below its threshold,
and X rises only through the pass transistor (0.43 V after 2 ns, one to four MP5 fingers alike).
The fixes tried keep failing one edge: an NMOS limiter (Q2 to 0 V) leaves MP5 strong
enough that the pass transistor can no longer pull X down, and Q3 never rises. Needs lvt PMOS
(rows: above) or a different topology; the lvt option changes only NMOS and does not help.

## The other drafts (sizes in their files)

| Cell | What limits it (from reports/shifters.md) |
|---|---|
| ls_conv_lh_1 / lvt | the ratio fight (section 2.1); lvt pull-downs alone do not lower it (1.00 V): the weak series PMOS still need VDDL near 1 V. ls_conv_lvt_lh_1 is laid out (26 sites: MN0-MN2 lvt L 0.5, MP0 lvt L 0.35, each two slots from its contacts) |
| ls_rowcm_lh_1 / lvt | kept as the thesis describes it (PMOS Wilson feedback MP2): fails at VDDL >= 0.65 V (the mirror's stop level, as vbuf's M2 before the change) and at ss -40 C everywhere; not layable as it stands (above) |
| ls_lecc_lh_1 / lvt | does not switch yet in this rebuild (the comparator's bias comes only from the LECC and our first-stage polarity / keeper strength are unresolved): open |
