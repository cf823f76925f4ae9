# Row templates

A template is a Tcl dict (`templates/<name>.tcl`). The retargeter contains no template-specific code: every row fact comes from the template, and every rule value comes from `tcl/rules.tcl`. All lengths are in um. "geometry" means a value that `tcl/geometry.tcl` derives from the template. Rule names are as the kit's decks print them: the Magic tech file `sky130A.tech` (drc section) and the KLayout deck `sky130A_mr.drc` (KLayout names in brackets where they differ).

## Cell boundary (both templates)

| Item | Convention |
|---|---|
| Origin | lower-left corner (0, 0) |
| Width W | `sites` x site width; height H = template `height` |
| Boundary | Magic `FIXED_BBOX 0 0 W H`; LEF `SIZE W BY H`, `ORIGIN 0 0` |
| Rails | VGND centred on y = 0 and VPWR centred on y = H (li1 and met1), spanning x 0..W |
| nwell | x from -0.19 to W+0.19, y from `nwell.ylo` to H+0.19. Neighbours and mirrored rows therefore merge their nwell |
| LEF | `CLASS CORE`, `SYMMETRY X Y` (`SYMMETRY Y` alone for a cell bound to upright rows: "Row conventions" below), `SITE <site name>`; supply pins have `SHAPE ABUTMENT`. The LEF declares the SITE only when the template owns it (`site own 1`, ds333); ds272 uses the kit's `unithd` from the tech LEF and declares none, so a user's hd floorplan keeps one row set |
| Body pins | VPB = nwell (0, nwell.ylo)-(W, H); VNB = pwell (0, 0)-(W, ndev.yhi) |
| Implants at the rails | nsdm and psdm reach 0.19 (half of nsdm.2/psdm.2) past the bottom and top edges, as the kit's cells do; a tap cell keeps the kit's strips (nsdm -0.19..0.19 at VGND, psdm H-0.19..H+0.19 at VPWR) and its taps stand 0.315 from the edge (0.19 + psd.5a/nsd.5a 0.125) |
| Threshold flavours | template `vt`: default flavour per device type and an optional full-width band (docs/cell-format.md, Threshold flavours) |
| Kit abutment | `make check` jobs <T>.kit_abut: four stacked rows (upright, mirrored) of the kit's own cells, its tap at both row ends (the core-edge rows included), each of our cells against the kit tap, beside a kit cell and with kit fill cells diagonally across every rail (checks/kit_rows.tcl); both decks report 0; every cell in stacked rows that share both rails, against itself, our other cells and the kit's logic cells (`make check` jobs <T>.rows_*: "Row conventions" below); and in a real block: ORFS's gcd on the kit's own platform with our cells mixed in (`make check` jobs block.kit.<T>, flow/kit_block.sh) |

## ds272: source row, 2.72 um, abuts sky130_fd_sc_hd

| Item | Value | Source / rule |
|---|---|---|
| Site | the kit's `unithd` 0.46 x 2.72, read from the tech LEF (`site own 0`) | hd site |
| met1 rail | 0.48 wide; y -0.24..0.24 and 2.48..2.96 | hd rails |
| li1 rail | 0.17 wide; y -0.085..0.085 and 2.635..2.805 | li.1 |
| mcon on rails | x = 0.23 + k*0.46 (one per site, on the li1 x-tracks) | mcon.1 0.17; gap 0.29 >= mcon.2 0.19 |
| li1 tracks | x pitch 0.46, offset 0.23; y pitch 0.34, offset 0.17 (8 y-tracks per row) | hd tracks |
| met1 tracks | x 0.34 / 0.17; y 0.34 / 0.17 | hd tracks |
| nwell | ylo 1.305, overhang 0.19 (y up to 2.91) | hd inv_1 nwell |
| nwell margins | pdev.ylo - nwell.ylo = 0.18; nwell.ylo - ndev.yhi = 0.42 | diff/tap.8 0.18; diff/tap.9 0.34 |
| Implant (logic, fill cells) | NSDM y -0.19..1.015, PSDM y 1.355..2.91, full width (hd's band heights and edge overhangs: `make check` job ds272.kit_abut); NPC band y 0.975..1.345 full width in cells with poly contacts | implant encloses diff by 0.125 (nsd.5a/psd.5a): 0.885+0.125 <= 1.015, 1.485-0.125 >= 1.355; npc.2 0.27 (bands merge instead); npc to gate 0.09 |
| Implant (tap cells) | NSDM -0.19..0.19, PSDM 0.19..0.975, NSDM 1.395..2.53, PSDM 2.53..2.91 (as hd's tapvpwrvgnd_1): each band stops one implant space short of the neighbours' band of the same kind | nsdm.2/psdm.2 0.38: 1.355-0.38, 1.015+0.38 |
| Threshold flavours | pfet hvt (pfet_01v8_hvt), nfet standard, as hd; hvtp band y 1.25..2.72, full width, in every cell (hd draws it so, fill and tap cells included) | hvtp.1/hvtp.2 0.38; hvtp enclosure of the gates 0.18 (1.485-0.18 >= 1.25) |
| n device row | ylo 0.235, yhi 0.885; max wn 0.65 (n diffusion grows up from 0.235) | min wn 0.36 (schema) |
| p device row | ylo 1.485, yhi 2.485; max wp 1.00 (p diffusion grows down from 2.485) | min wp 0.42 (schema) |
| Device-column pitch | slot_pitch 0.23 (half a site: contact to gate); gate to gate in series 0.46 | poly space 0.31 >= poly.2 0.21 |
| Poly contact y (pc_y) | 1.16 (licon y 1.075..1.245; Magic's npc 0.975..1.345 = the NPC band); 0.24 from pdev.ylo, 0.19 from ndev.yhi | licon.9 + psdm.5a 0.235; licon.14 0.19 |
| Poly contact x | slot x clamped to [0.24, W-0.24]; 0.24 = 0.105 + 0.085 + 0.05. Its npc needs no keepout: cells with poly contacts carry the full-width NPC band, which merges with the neighbours' | keepout poly, licon.8 0.05 |
| rail_reach | 0.40: a `reach rail` supply contact ends 0.40 from the outer edge of its device row (n: y <= 0.635; p: y >= 2.085) | |
| Input pin bar | y 0.885..1.835 (0.235 + 0.40 + 0.08 + 0.17, mirrored from 2.485) | li.5 0.08, li.3 0.17 |
| `device` pin span | y 0.255..2.465 (rail li1 half width 0.085 + 0.17) | li.3 |
| Signal contact limits | licon y within 0.335..2.385 (0.085 + 0.17 + 0.08) | li.3, li.5 |
| Keepout diff | 0.135 | diff/tap.3 [difftap.3] 0.27 / 2 |
| Keepout poly | 0.105 | poly.2 0.21 / 2 |
| Keepout npc | 0.135 (not used: the NPC band) | npc.2 (KLayout) 0.27 / 2 |
| Keepout li | 0.085 (pin shapes are clipped to x 0.085..W-0.085) | li.3 0.17 / 2 |
| Keepout met1 | 0.07 (not used by geometry.tcl: cells draw met1 only in rails, met1 wires and pins) | met1.2 [m1.2] 0.14 / 2 |

## ds333: target row, 3.33 um = 9 x 0.37 track pitches

| Item | Value | Source / rule |
|---|---|---|
| Site | `ds333_unit` 0.48 x 3.33 (our own site; a unique name, because OpenROAD drops a SITE whose name already exists) | hs-style `unit` size |
| met1 rail | 0.48 wide; y -0.24..0.24 and 3.09..3.57 | |
| li1 rail | 0.17 wide; y -0.085..0.085 and 3.245..3.415 | li.1 |
| mcon on rails | x = 0.24 + k*0.48 (one per site, on the li1 x-tracks) | mcon.1 0.17; gap 0.31 >= mcon.2 0.19 |
| li1 tracks | x pitch 0.48, offset 0.24; y pitch 0.37, offset 0.185 (9 y-tracks per row) | |
| met1 tracks | x 0.37 / 0.185; y 0.37 / 0.185 | |
| nwell | ylo 1.66, overhang 0.19 (y up to 3.52) | hs's nwell edge (1.665 left a 5 nm notch against hs: nwell.2a) |
| nwell margins | pdev.ylo - nwell.ylo = 0.185; nwell.ylo - ndev.yhi = 0.575 | diff/tap.8 0.18; diff/tap.9 0.34 |
| Implant (logic, fill cells) | NSDM y -0.19..1.66 (hs's logic cells), PSDM y 1.655..3.52 (hs's fill cells: a tap next to either keeps 0.38), full width; the 5 nm overlap is over field only (nsdm_psdm_overlap is over diffusion); NPC band y 1.18..1.75 full width in cells with poly contacts: hs's NPC pieces at cell edges start between 0.98 and 1.41 and end between 1.695 and 2.155 (every hs cell, read from its GDS), so the band meets each by 0.27 or more and the step where they join keeps npc.1 (1.26..1.63 met hs maj3_1's 1.41..1.73 by 0.22: npc.1 in the kit-mixed gcd, `flow/kit_block.sh`) | nsd.5a/psd.5a 0.125; npc.1 0.27; licon.4 0.09 (npc to a diffusion licon: the band stays 0.095 clear of both device rows, 1.085 and 1.845) |
| Implant (tap cells) | NSDM -0.19..0.19, PSDM 0.19..1.275, NSDM 2.04..3.14, PSDM 3.14..3.52 (as hs's tapvpwrvgnd_1) | nsdm.2/psdm.2 0.38 |
| n device row | ylo 0.37, yhi 1.085; max wn 0.715: lvt NMOS as hs, their lvtn (grown 0.18 by Magic) stays 0.19 inside the row edge, so a mirrored row's lvtn is 0.38 away | lvtn.2 0.38, lvtn.4b 0.18 |
| Threshold flavours | nfet lvt (nfet_01v8_lvt), pfet standard, as hs (hs draws lvtn over its NMOS only, no hvtp) | |
| p device row | ylo 1.845, yhi 3.095; max wp 1.25 | min wp 0.42 |
| Device-column pitch | slot_pitch 0.24; gate to gate in series 0.48 | poly space 0.33 >= poly.2 0.21 |
| Poly contact y (pc_y) | 1.445 (licon y 1.36..1.53); 0.315 from pdev.ylo, 0.275 from ndev.yhi | licon.9 + psdm.5a 0.235; licon.14 0.19 |
| Poly contact x | clamped to [0.24, W-0.24] | as ds272 |
| rail_reach | 0.45 (n: y <= 0.82; p: y >= 2.645) | |
| Input pin bar | y 1.07..2.395 (0.37 + 0.45 + 0.08 + 0.17; 3.095 - 0.45 - 0.08 - 0.17) | li.5, li.3 |
| `device` pin span | y 0.255..3.075 | li.3 |
| Signal contact limits | licon y within 0.335..2.995 (n contacts start at 0.43, inside the diffusion) | li.3, li.5 |
| Keepouts | diff 0.135, poly 0.105, npc 0.135, li 0.085, met1 0.07 (the same as ds272, for the same rules) | |

## Tap policy (both templates)

| Item | Value |
|---|---|
| Tap cell | `tap_1`, one site wide (0.46 / 0.48) |
| ptap | VGND side: diffusion 0.17 x 0.42 at x = half a site, y 0.315..0.735; li1 strap down to the VGND rail |
| ntap | VPWR side: y H-0.735..H-0.315 (ds272 1.985..2.405; ds333 2.595..3.015); li1 strap up to the VPWR rail |
| Tap size | height 0.42 = max(0.17 + 2*0.12, area 0.0702 / 0.17 rounded up to 0.01); licon.7 0.12; nsd.10b/psd.10b (tap area >= 0.07011) |
| Edge distance | each tap is 0.315 from the row edge: inside its own implant, past the kit's 0.19 strip of the other implant along the rail (0.19 + 0.125) |
| Logic cells | carry no taps, except a cell with a well island (ls_conv_lh_1): it carries a full tap at its last slot (`islands ... maintap`: an ntap on VPWR at the top, a ptap on VGND at the bottom, each in an implant column running to the cell's right edge), since a mirrored copy beside it cuts its main-nwell piece off from the row taps and the cell is wider than the taps' reach would allow |
| Kit rule | LU.2 (n-diff within 15.0 um of a p-tap) and LU.3 (p-diff within 15.0 um of an n-tap). Only Magic's `drc(full)` checks them; the KLayout deck has no latch-up rules |
| Spacing | in a row, taps at most 2 x 15 um apart, minus margins. The block flow uses `tapcell -distance 14`; Magic LU.2/LU.3 are clean on both routed blocks (reports/block.md). Template field `tap {cell tap_1 max_distance 15.0}` |
| Checking | a lone cell always fails LU.2/LU.3 (and nwell.4): cells are DRC-checked between tap cells |

## Pin access (both templates)

A signal pin needs at least 2 hit points. A hit point is a crossing of a horizontal and a vertical li1 track where a 0.17 x 0.17 mcon landing, centred on the crossing, lies wholly inside the pin's li1 shape (li1 encloses mcon by 0). The check is `checks/pin_access.py`.

Measured per pin: reports/pin_access.md (`make reports/pin_access.md`). The promise is 2 hit points per signal pin in both templates; the pin bar gives input pins 2 in ds272 and 3 in ds333.

Hit points on li1 do not see the cell's own met1: a met1 wire of the cell that crosses a pin's
li1 leaves no room for the router's mcon and its met1 pad (0.29 x 0.23, met1 space 0.14 from a
0.14 wire: 0.325 um centre to centre). So every signal pin is also checked by OpenROAD's detailed
router itself, `checks/pin_access_drt.sh` (`make check` jobs `<T>.pin_access_drt`): each cell in
every orientation (N, FN, FS, S) and at every offset to the tracks that drt tells instances apart
by, on the block flow's tech LEF and tracks (`flow/tracks.tcl`) and on the kit platform's (ORFS
sky130hd for ds272, sky130hs for ds333, its own make_tracks.tcl); each signal pin needs an
access point (no DRT-0073). In a cell, a met1 wire therefore does not cross a pin's li1 where it
would leave no met1 track free of it by 0.325 um (a21o_1 and o21a_1 join n1's contacts round
B1's pin in li1, and2_1 and or2_1 run n1 over the gate beside their pin, the ls_vbuf cells take
Q4's poly contact past X).

## Wells at another potential: the island (both templates)

A level shifter's VDDL PMOS sits in its own nwell, the *island*, drawn in the n row
(`islands {VDDL {slots {A B} tap S maintap M}}` in the cell). Its numbers come from the rules
alone, so one description builds in both rows:

| Item | Value | Rule |
|---|---|---|
| Island bottom | max(0.34 - 0.135, 1.27 - nwell.ylo, 0), and its PMOS no lower than a tap (0.315): well 0.205 from the edge in both rows. 0.135 is how close the ndiff of any row below may come to the shared edge: half a diffusion space, as our cells keep it and as the kit's do (hs's diffusion comes down to 0.135 um from VGND, hd's to 0.195: `python3 checks/kit_edge.py` names the cells). Until issue 19 the island kept 0.34 from our own ndiff only (0.34 - ndev.ylo: 0.135 from the edge), and hs o21ai_1 across VGND gave Magic diff/tap.9 | diff/tap.9 to the ndiff of a mirrored row below; nwell.2a to its nwell; the row below's nsdm strip reaches 0.19 over the edge |
| Island PMOS | pdiff from 0.385 up (bottom + 0.18) | diff/tap.8 |
| Island ntap | on its side: 0.41 x 0.18, licon enclosed 0.12 in x (0.18 tall: the area rule's 0.172 in 0.01 steps, so that the licon centres on the 5 nm grid); li1 one li1 space above the VGND rail's li1, and no lower than the well's 0.18 enclosure above the island's bottom (y 0.385..0.565) | licon.7, nsd.10b |
| Island height | at least 0.84 (both rows 0.205..1.045 with a 0.42 PMOS) | nwell.1 |
| Island top limit | H - 0.19 - 1.27 (ds272 1.26, ds333 1.87): the mirrored row above's nwell starts 0.19 below the shared rail | nwell.2a |
| Main nwell cut | from 1.27 left of the island to 1.27 right of it; a left piece narrower than 1.27 + 0.19 is left out | nwell.2a |
| Top strip | ds333: a full-width main-nwell strip from the island top + 1.27 up to H + 0.19 (3.52 - 2.315 = 1.205 >= 0.84), so the row edge above the cut is plain nwell. ds272: no room (1.045 + 1.27 + 0.84 = 3.155 > 2.91): the cut reaches the row edge | nwell.1, nwell.2a |
| Implants | psdm over the island from its left edge to halfway between its pdiff and its ntap, joining the upper psdm band, from 0.19 above the VGND edge up (the kit's nsdm strip, -0.19..0.19, runs under it: a psdm column across the edge met a tap's psdm, which starts at 0.19, at an offset: psdm.1/psdm.2 in `make check` job <T>.rows_mixed); nsdm left of the island and from that split on; nsdm around the main-nwell ntap up to the cell's right edge, psdm band cut around it | nsdm/psdm.1, .2, .5a |
| VDDL | a met1 pin of its own over the island (level u), joined to the island's source and ntap by li1; never on the rails | |

## Row conventions: what may stand across a rail (both templates)

A block's rows alternate upright (N) and mirrored (FS): rows 0-1 share a VPWR rail, rows 1-2 a
VGND rail, and a placer puts any cell of the library, at any x, across either rail from any other.
A cell is clean against every such neighbour when its edges keep the row's conventions, which our
other cells and the kit's keep too: diffusion at least half a diffusion space (0.135) inside the
edge; nwell from nwell.ylo up and 0.19 past the VPWR edge, full width; nsdm and psdm strips 0.19
past the edges; and each threshold implant either the full-width band the template draws at that
edge (ds272: hvtp from 1.25 up to the VPWR edge, as hd) or at least half an implant space (0.19)
inside the edge (ds333's lvtn round its NMOS at 0.37, as hs's; hd draws no lvtn).

Cells that break one (`tclsh checks/stack_rows.tcl bound templates/<T>.tcl` lists them, with
why; `tcl/rows.tcl` decides):
- **a well island** (ls_conv_lh_1, ls_rcc_lh_1, ls_dcl_lh_1 and their lvt options, both rows):
  another island across the VGND rail stands 2 x 0.205 = 0.41 um away, where nwell.2a wants 1.27;
  in ds272 the nwell cut also reaches the VPWR edge, so two island cells across VPWR at different x
  leave nwell notches and slivers (nwell.1, nwell.2a);
- **hvtp in pieces at the VPWR edge** (ds272: every cell with standard-Vt PMOS, whose band is cut
  round them: all eleven shifters): two such cells across VPWR at an x offset leave hvtp pieces
  closer than 0.38 or touching at a corner (hvtp.1, hvtp.2);
- **lvtn within 0.19 of the VGND edge** (ds272: the lvt NMOS of ls_conv_lvt_lh_1, ls_rcc_lvt_lh_1,
  ls_dcl_lvt_lh_1, ls_vbuf_lvt_lh_1/_2 start at ndev.ylo 0.235, Magic grows their lvtn 0.18: 0.055
  from the edge): two across VGND are 0.11 apart (lvtn.2, 0.38).

**Why no geometry makes an island cell free** (work the numbers; nwell.1 0.84, nwell.2a 1.27, the
kit's nwell overhang 0.19). Facing another island across VGND, each island keeps half an nwell
space from the edge: bottom >= 0.635; it is at least 0.84 tall: top >= 1.475. Facing whatever is
across VPWR, it keeps 1.27 from the nwell of the row above, which comes 0.19 below that rail: top
<= H - 0.19 - 1.27 (ds272 1.26 < 1.475: no room at all). ds333 has room for the island (1.475 <=
1.87), but not for the strip that keeps its cut from the VPWR edge (without it two island cells
across VPWR at different x fail as in ds272): 1.475 + 1.27 + 0.84 = 3.585 > H + 0.19 = 3.52. A
strip 0.065 past the kit's overhang merges with any row across VPWR, but where none is (the rows
at the core's edge) two such cells within 1.27 um of each other leave a 0.065 um step between
them (nwell.2a: measured on a first try of it, commit e7099a5, reverted). A free island cell needs
a row of 0.635 + 0.84 + 1.27 + 0.84 - 0.19 = 3.395 um. The hvtp and lvtn pieces have no fix
either: pieces that end at arbitrary x meet another cell's at every offset a placer may pick, and
the lvt NMOS cannot start higher without losing their width (ndev.yhi 0.885 is fixed by the poly
contacts above).

**What holds instead.** Such a cell is *bound to upright rows*: its LEF has `SYMMETRY Y` (no X), so
a placer may stand it in N rows only (and flip it in x: FN), and two N rows never touch. Across
both of its rails then stand only cells that keep the conventions, and a bound cell is clean
against those: `make check` jobs <T>.rows_mixed (every bound cell against every other cell of ours
across both rails) and <T>.rows_kit (against the kit's logic cells: a row of each of hd/hs
nand2_1, inv_4, o21ai_1, nor2_1, a21oi_1, dfxtp_1, mux2_1, buf_1 and of the kit cells whose
diffusion or implants come nearest a row edge (`checks/kit_edge.py`), each upright and flipped
in x in turn, then every other single-height kit logic cell (hs dlygate4sd3_1 aside: it fails
Magic's deck on its own, job ds333.rows_kit.skip.dlygate4sd3_1), each row between two rows of
ours, so across VGND and VPWR). OpenROAD's placers honour it (job <T>.stacking.placer: global and
detailed placement of eight of each bound cell put them all in N rows; with the LEF claiming X
symmetry, job <T>.stacking.fault.placer_xy, they stand in mirrored rows across rails from each
other and are caught).

There is no exception: the block flows keep to the LEF too. flow/domains.tcl (the two-supply
block ds_dual) stands each shifter pair at one x in two upright rows, shelf rows 0 and 2, with
fill only over the pair in the mirrored row 1 between them, one met3 stub joining both VDDL pins
to the VDDL band; flow/vddl.tcl (the test block) stands its shifters one in every other row,
all upright. (Until issue 28 both flows stood a pair's second cell FS in the mirrored row above
the first, a "twin" its LEF forbids.) Two checks run on every DEF the flows write (the test
block, ds_dual and gcd: flow/run_block.sh; ORFS's gcd with our cells in the kit's rows:
flow/kit_block.sh; the placer jobs): `checks/orient_lef.tcl`, every component in an
orientation its master's LEF SYMMETRY allows (FS needs X, FN Y, S both) and in its row's
orientation (N or FN in an N row, FS or S in an FS row), which OpenROAD's check_placement does
not compare; and `checks/island_stacking.tcl`, which finds the bound cells from the cell sources
(`tcl/rows.tcl`, not the LEF, so a LEF claiming X symmetry does not hide one): each must stand
N or FN, and no two bound cells in adjacent rows may come closer in x than 1.27 + 2 x 0.19.
Both read the DEF with `tcl/def.tcl`, the one reader of placed DEFs (block_cells.tcl and
flow/kit_neighbours.tcl use it too): statements from `-` to `;`, any `+ SOURCE`, `WEIGHT`,
`REGION`, `PROPERTY`, `HALO` ... before or after the placement, the count checked against
`COMPONENTS n ;`; a statement it cannot read, a component without a placement or a cut-short
section fails the check (jobs block.dual.<T>.fault.turn_fs.orient, .fs_row.orient,
.free_fs.orient, .turn_fs.stacking; block.dual.ds272.fault.garbled.<check>
for each of the four; case c-04, jobs <T>.stacking.c04_{a,b,c}).

Case c-01 exactly as given (`tap CELL tap` in rows N, FS, N, sharing VPWR then VGND) is run for
every cell of both templates, bound cells included (`checks/case_c01.sh`, jobs
<T>.rows_c01.drc_magic and .drc_klayout). It is clean for every free cell and for ds272's
ls_vbuf_lh_1, ls_vbuf_lh_2 and ls_vbuf_ntv_lh_1 (their hvtp pieces meet at the same x); it fails
for the island cells of both templates (two VDDL islands 0.41 um apart across VGND: Magic
nwell.2a and hvi.5, KLayout nwell.2a) and ds272's lvt shifters (lvtn.2): a placement their LEF
does not allow, each a listed miss, a row of reports/unmet.md with its counts, which the jobs
compare with what they measure.

The arrays that hold bound cells as a placer may place them: <T>.rows_aligned and <T>.rows_fx
put a bound cell in rows 0 and 2 (upright, the same x) with fill in the mirrored row 1 between
(the dual block's shifter pair); rows_mixed and rows_kit above. The all_abut array (every cell
of a template abutted in two rows, the second mirrored) still holds the bound cells in its
mirrored row too, as their mirror images across VPWR: clean in both decks, but a placement their
LEF forbids, kept only as proof of side-by-side abutment.

Every other cell is free: `make check` jobs <T>.rows_aligned and <T>.rows_fx stack each cell
over and under itself (N, FS, N) and beside its own flip in x, <T>.rows_c01 does so between two
taps (case c-01 as given), <T>.rows_kit puts it between the kit's rows; both decks report 0.

Wires and metal pins use named heights: n = ndev.ylo + 0.30, p = pdev.yhi - 0.30 (one met1 space
clear of the rails' met1), pc = pc_y, l and u halfway between, and nx = ndev.ylo + 0.565,
px = pdev.yhi - 0.565: an li1 wire there passes one li1 space clear of a `reach contact` supply
contact's li1 (0.06 + 0.17 + 0.08 + 0.17 + 0.085; ds272 0.80 and 1.92), so loops and joins cross
supply columns (buf_1, buf_4). All on the 5 nm grid.
