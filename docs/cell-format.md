# Symbolic cell description

A cell is one folder, `cells/<name>/`, and adding a cell is adding a folder: nothing else is edited. It holds

| file | what |
|---|---|
| `layout.tcl` | the symbolic description below |
| `schematic.spice` | the hand-written schematic (`.subckt <name>`), the LVS reference |
| `model.v` | the behavioural Verilog model (`module <name>`; power pins under `USE_POWER_PINS`) |
| `manifest.tcl` | what the cell is, read by `tcl/cells.tcl` (below) |

The Makefile's cell lists, the test jobs, the Liberty and LEF generators, the vs_kit bench and the
block flow's roles (`flow/platform.tcl`) all come from the manifests: `tclsh tcl/cells.tcl list ?ROLE?`,
`tclsh tcl/cells.tcl get CELL KEY..`, `tclsh tcl/cells.tcl check`.

## Manifest keys

| Key | Required | Form | Meaning |
|---|---|---|---|
| `role` | yes | `logic`, `shifter`, `tie`, `tap`, `fill` or `seq` | which checks and views apply: logic and shifter cells get the model check and Liberty, tie cells a DC test, the one tap cell is placed beside every cell in the checks, fill cells must extract to nothing; seq cells (flip-flops) the clocked model check and Liberty with timing checks |
| `kit` | logic, shifter, tie | `{hd CELL ?hs CELL?}` | the kit's counterparts: compared in `reports/vs_kit.md`; the hd cell's index grid is the Liberty grid |
| `kit_pins` | no | `{OURPIN KITPIN ..}` | kit pin names that differ from ours (the kit shifter's LOWLVPWR for VDDL) |
| `vddl` | cells with a VDDL pin, and only they | `{nominal V min V}` | the input supply range the checks prove: the model check runs at both ends, at tt and ss |
| `level_shifter` | shifters, and only they | `{type LH lowpins {A ..}}` | the Liberty's level-shifter attributes; lowpins are the inputs on VDDL |
| `dont_use` | no | 0 or 1 | keeps the cell out of synthesis and repair in the block flow |
| `ff` | seq cells, and only they | `{clocked_on CLK next_state D ?clear !RB?}` | the flip-flop as Liberty's ff group states it (rising clock; an active-low asynchronous clear): the clocked model check drives CLK (and RB) from it, the characterizer writes the ff group, clock-to-Q, setup, hold, pulse widths (and recovery, removal and the clear arc) (`views/liberty/sequential.tcl`) |
| `latch` | seq cells (one of ff, latch, pulse) | `{enable P data_in D}` | a latch transparent while its enable is high (the pulsed latches): the clocked model check drives the enable as its clock, `views/liberty/dynamic.tcl` writes the latch group, enable-to-Q, setup and hold against the enable's fall and its pulse width |
| `pulse` | seq cells (one of ff, latch, pulse) | `{clock CLK out P}` | a pulse generator (a high pulse on `out` at each rising `clock`): `dynamic.tcl` writes `pulse_clock : rise_triggered_high_pulse` and the two arcs from the clock's rise |
| `limits` | no (seq cells) | `{?hold_ns N? ?min_pulse_ps N? ?pulse_ps {MIN MAX}? ?pulse_margin X?}` | a dynamic cell's stated limits, proven by `make check` (`<T>.<cell>.limits`, `bench/sequentials.tcl -check 1`) and stated in its Liberty cell group: the longest clock phase every dynamic node holds at ss 100 C, the shortest capturing clock pulse at tt, ss 100 C and ss -40 C, a pulse generator's pulse width and its margin over plat_1's shortest capturing pulse |
| `faults` | no | list of `{sim PROC}`, `{lvs_layout PROC}`, `{lvs_schematic NET1 NET2}` | the cell's own damaged copies that `make check` must see caught (jobs `<T>.<cell>.fault.*`, beside the faults every seq cell gets): a description fault `ds::fault::PROC` of `checks/faults.tcl` caught by the model check at tt (a flip-flop's clocked walk, with its clear) or by LVS, or two nets swapped on the device lines of the hand-written schematic, caught by LVS. `tclsh tcl/cells.tcl faults CELL` lists them; a PROC that `checks/faults.tcl` lacks or a net the schematic lacks is rejected |

A missing file, a layout whose `name` is not the folder's name, or a bad key stops with a message
naming the cell and the field.

## The layout description

`layout.tcl`'s last command returns one dict. `tcl/schema.tcl` validates it against a template, and `tcl/geometry.tcl` turns it into shapes. The same description builds in every template; only the template's numbers change.

Each built `.mag` carries two Magic properties, `drawshift_template` (the template's name, e.g. `ds272`) and `drawshift_source_sha1` (the SHA-1 of the description file's bytes, as `sha1sum` prints it): a `.mag` whose hash differs from `sha1sum` of its description is stale. They are written to the `.mag` only, not to the GDS or the LEF.

## Keys

| Key | Required | Form | Meaning |
|---|---|---|---|
| `name` | yes | string | cell name; the output is `<template prefix><name>` |
| `sites` | yes | integer >= 1 | W = sites x site width |
| `pins` | yes | dict `PIN {dir D use U}` | `dir`: input, output, inout. `use`: signal, power, ground. VPWR, VGND, VPB and VNB are mandatory. Pin order gives the port index |
| `columns` | no | list of column dicts, in increasing slot order | the devices, see below |
| `polycontacts` | no | dict `NET {slot S ?pad x\|y? ?level pc\|pp?}` | one poly contact per gate net, at y = pc_y. `pad x`: its li1 encloses the licon by li.5 left and right instead of above and below (a pad that stays within one li1 height, between wires). `level pp`: at pp_y instead (above pc_y), for the p side of split gates and any gate with a PMOS |
| `pitch` | no | `min` | columns at the rules' minimum pitch instead of half a site (Slots, below) |
| `vt` | no | dict `{p FLAVOUR n FLAVOUR}` | the cell's threshold flavour per row side, over the template's defaults (Threshold flavours, below) |
| `pinshapes` | no (one per signal pin) | dict `PIN {slots {S ..} span pinbar\|device\|inner\|pside\|res\|met1 ?level L?}` | pin rectangle, see below |
| `taps` | no | list of slots | a ptap and an ntap at each slot (tap cells only) |
| `straps` | no | dict `NET {slots {S1 S2}}` | a horizontal li1 at pc_y, as tall as a poly contact's pad, from slot S1 to S2: joins an internal net's contact column to its poly contact (buf) |
| `resistors` | no | dict `NAME {slot S half n\|p net NET l L}` | a vertical poly resistor (res_generic_po: poly under the POLYSHORT marker, 0.33 wide, body L long) in the n or p half: its outer contact on the half's rail (VGND / VPWR), its inner contact on NET (conb) |
| `islands` | no | dict `NET {slots {A B} tap S maintap M}` | the n-row devices in slots A..B become PMOS in an nwell of their own tied to the power pin NET by an ntap at slot S; the main nwell is cut around it and tied by an ntap at slot M (level shifters, see templates.md) |
| `wires` | no | list of `{layer li\|met1\|met2 net NET path {{SLOT LEVEL ?v?} ..}}` | li1, met1 or met2 paths, each step horizontal or vertical, at named heights (levels nx, n, l, pc, u, pp, p, px, t1..t5: templates.md and below); a met1 point marked `v` gets an mcon onto the li1 below, a met2 point marked `v` a via1 with met1 and met2 pads (0.32 wide, 0.26 tall: 0.085 and 0.055 past the cut) onto the met1 below. met2 lines are 0.14 wide. `net` documents the intent (LVS proves it) |

Column kinds. A column accepts the keys `slot kind net netp netn p n wp wn reach strap vtp vtn l`; a key that does not belong to its kind (`wp` on an `sd` column, `p` on a gate) is rejected, naming the column and key.

| kind | Keys | Meaning |
|---|---|---|
| `sd` | `slot`, `p` NET or `-`, `n` NET or `-`, optional `reach rail\|contact\|full`, optional `strap join\|split` | diffusion contact(s). `-` means no diffusion on that side. `reach rail` keeps the contact within rail_reach of the row's outer edge (the rail side), `reach contact` makes it one licon at that edge: either leaves the middle of the column free for a pin or a wire. Any net may take it; only the rail net's strap runs to the rail (VGND below, VPWR above); any other net (VDDL included) is kept off the rails like a signal. `strap split` keeps the column's n and p straps apart (wires join them round the middle) |
| `gate` | `slot`, `net` (or `netp` and `netn`), `wp`, `wn`, optional `vtp`, `vtn` (standard, hvt, lvt), optional `l` (um, >= 0.15) | poly gate. wp and wn are widths in um; 0 means no device on that side. vtp/vtn: the threshold flavour of the p-side and n-side device. l: the gate length, one poly line for both devices. A **split gate** names `netp` and `netn` instead of `net`: its poly is cut between the rows, the n side running up to its net's contact bar at pc_y, the p side down to its net's bar at pp_y (both sides need a device); a clocked inverter's or a transmission gate's clock devices (p on one clock, n on the other) |
| `node` | `slot` | bare diffusion on both sides, no contact: a longer series node between two gates of a stack (one slot to anything), so that a poly contact or a via can sit two slots from every contact column; never at a diffusion's end |

## Gate net aliases, the pp level and the tracks t1..t5

A gate net written `NET.k` (k digits) is the net NET with a poly contact of its own: gates of one
net that lie apart, with other nets' gates between them (a flip-flop's clocks), each group
joined to its own contact by its own poly bar; wires join the groups (LVS proves it). A pin's
own gates keep the pin's name (its pin shape is widened over that contact's pad); a pin net
that also drives gates elsewhere (Q of dfxtp_1 into its slave feedback) uses an alias there.

pp_y = pdev.yhi - 0.42 (the narrowest PMOS) - 0.125 (psd.5a) - 0.11 (licon.9) - licon/2, on the
5 nm grid (ds272 1.745, ds333 2.355): a poly contact there keeps licon.9 from the psdm of a
minimum-width PMOS above it. Where a cell has pp contacts, its psdm hint starts 0.11 above each
such licon (x: the licon plus 0.11 each side, windows closer than 0.38 merged) instead of at
psdm_bot, and an npc hint runs from the npc band up to 0.1 above the licon (npc.4; windows
closer than 0.27 merged, npc.2). A PMOS whose diffusion comes within reach of such a contact
must be 0.42 wide (the retargeter stops otherwise). The pp bar and the pc bar of a split gate
must keep poly.2 (0.21) apart: both templates leave 0.25 (ds272) or more.

t1..t5: five met2 (or met1) tracks evenly spaced from level n to level p (ds272 0.535, 0.95,
1.36, 1.77, 2.185): 0.41 apart or more, so that a via pad on one track keeps met2 space from
a line on the next.

## Slots

Slot s is at x = s * slot_pitch, where slot_pitch is half a site (0.23 in ds272, 0.24 in ds333). Valid slots run from 1 to 2*sites-1. Odd slots are li1 x-tracks (the site centres); even slots are site boundaries; slots 0 and 2*sites are the cell edges. Contacts and gates are centred on their slot. Contact to gate is 1 slot apart; gate to gate in series is 2 slots apart; a long gate (`l`) needs as many slots as licon.11 (contact) or poly.2 (gate) ask.

With `pitch min` slot s is at x0 + s * 0.215, 0.215 = licon/2 + licon.11 (0.055) + poly/2: contact to gate at the rules' minimum, the 2*sites slots centred in the cell (x0 on the 5 nm grid; ds272 3 sites: x0 0.045, slot 1 at 0.26, slot 3 at 0.69). The columns then leave the li1 track grid: each li1 pin shape is widened over the nearest li1 x-track of each of its slots, so that it keeps its hit points. This is what puts hd's inverters and buffers into hd's own widths (docs/sizing.md).

## Diffusion groups (per side, n and p)

- A column is on a side if it is `sd` with a net other than `-` on that side, or a `gate` with width > 0 on that side.
- Consecutive on-columns join into one diffusion if they are as many slots apart as the rules need and no more: 1 for a contact and a gate, 2 for two gates in series (a node without a contact), more for a long gate. A bigger gap, or an off-column in between, breaks the diffusion. An `sd` column with `-` on that side does not break it: two gates in series 2 slots apart share one diffusion under the other side's contact (nand2's middle PMOS contact over its NMOS stack).
- A group's diffusion spans from the first to the last column. It extends past an end contact by 0.125 (licon/2 + 0.04, licon.5a) and past an end gate by l/2 + 0.25 (poly.7).
- Every gate in a group must have the same width. n diffusion grows up from ndev.ylo and p diffusion grows down from pdev.yhi, by that width.
- Contacts sit 0.06 inside the diffusion (licon.5c). Signal contacts are kept one li1 space plus li.5 from the rails. A `reach rail` contact ends rail_reach from the outer edge of its device row; a `reach contact` contact is one licon (0.17) at that edge.
- Each slot and net gets one li1 strap, joining its n and p contacts (unless `strap split`, or another net's li1 lies between them: see below). A supply strap runs to its rail.
- Contacts keep clear of inputs. Poly-contact pads, `straps` and pin bars (span `pinbar`) are known before any contact is drawn; a contact of another net whose li1 comes within one li1 space of one of them in x is shortened so that its li1 stays one li1 space away (an n contact below it, a p contact above it). A contact strap that ends less than one li1 space short of li1 of its own net (such a pin bar) is run onto it. A column's n and p contacts of one net are not strapped where another net's li1 lies between them; a wire must join them (LVS proves it).
- Poly contacts: a pad on its own gate's slot needs contact columns beside it that stay clear of the middle of the row; pads of different nets must be 3 slots apart in ds272 (2 slots, 0.46 um, leave 0.19 um of poly between 0.27 um pads: poly.2 wants 0.21). A pad may sit on a contact column's slot (its contacts are then shortened away from it) when the gates beside it are its own. A pad may also sit on a `node` column beside its own gate (a22oi_1's B2, slot 7: two node columns lengthen the gate's source so that its pad keeps three slots from the next pad and two from the next contact column).

## Threshold flavours (both rows)

Every device takes a threshold flavour: `standard`, `hvt` or `lvt` (sky130A has pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt, nfet_01v8 and nfet_01v8_lvt; there is no hvt nfet). The flavour of a device is its column's `vtp`/`vtn`, else the cell's `vt p`/`vt n`, else the template's default for its device type (`vt nfet default`, `vt pfet default`; an island's n-side devices are pfets). ds272 defaults to hvt PMOS and standard NMOS (as sky130_fd_sc_hd), ds333 to standard PMOS and lvt NMOS (as sky130_fd_sc_hs).

The retargeter paints each non-standard gate as Magic's device type for it (pfethvt, pfetlvt, nfetlvt); Magic grows the flavour's implant (hvtp, lvtn) 0.18 round it (hvtp/lvtn enclosure) and extracts the kit's device, so LVS proves the flavour. The rules it checks before painting, from tcl/rules.tcl: an lvt pfet needs l >= 0.35 (poly.1b); gates of two flavours keep 0.36 um apart (hvtp.4, lvtn.3a: implant to another gate 0.18, plus the enclosure), lvt and hvt 0.74 (lvtn.9). A template may also give a flavour band (`vt pfet band {flavour hvt ylo 1.25 yhi 2.72}` in ds272: hd's hvtp over the p row up to the VPWR edge, full width): it is drawn in every cell (fill and tap cells too, as hd does) unless a device of that type and another flavour comes within 0.18 of it; a cell without it will not abut hd cells diagonally across a rail (hvtp.1/hvtp.2).

The schematic names a device that takes the template's default as `ds_nfet` or `ds_pfet` (w, l as usual), and a device whose flavour the layout fixes by its kit name (ls_conv_lh_1's MP0: `sky130_fd_pr__pfet_01v8`, `vtn standard` in its layout). `tclsh tcl/schematic.tcl TEMPLATE cells/C/schematic.spice OUT` writes the schematic with the template's devices (`make` puts it in build/T/sch/C.spice); that file is the LVS reference, and the block LVS resolves the same way. The hand-written schematic stays the one reference: nothing is derived from the layout.

## Widths

wn and wp are in um. The checks are: wn >= 0.36 and wp >= 0.42 (unless 0), wn <= ndev.yhi - ndev.ylo, and wp <= pdev.yhi - pdev.ylo. The limits are 0.65 / 1.00 in ds272 and 0.85 / 1.25 in ds333. A cell therefore has to fit the smaller row (ds272) if it is to build in both templates.

## Pin shapes

The rectangle runs in x from (min slot x - 0.085) to (max slot x + 0.085), widened to cover the pin's poly-contact li1 pad and clipped to the li keepout (0.085 from the edges). In y:
- `pinbar` spans the input pin bar (ds272 0.885..1.835, ds333 0.935..2.395);
- `device` spans between the rail li1 (0.255..H-0.255);
- `inner` spans between li1 wires at the levels nx and px, one li1 space clear of each (a pin inside a loop: buf_1, buf_4 in ds272 1.055..1.665);
- `pside` spans from one li1 space above a `pad x` poly contact at pc_y up to the VPWR rail's li1 (the p side of a `strap split` column: ds272 1.415..2.465);
- `res` spans from the pin's resistor contact pad to half an li1 space short of the row's middle;
- `met1` is a met1 bar at `level`, from the first to the last slot, with an mcon at each slot (a power pin of its own, such as VDDL).

A cell without any contact (fill) has no li1 rail: the li1 rail only joins contacts to the met1 rail.

Supply pins are generated automatically: met1 rails, nwell (VPB), pwell (VNB).

## Validation errors

The format is `drawshift: cell <name>: field '<field>': <message>`; templates use `template <name>`. Every error is raised before anything is painted or written.

| Field | Message (condition) |
|---|---|
| `<key>` | unknown key (allowed: ...) |
| `name`, `sites`, `pins` | missing |
| `sites` | must be a positive integer, got '..' |
| `pins` | must be a dict of pin -> {dir .. use ..} |
| `pins.P.<key>` | unknown key / missing (dir, use) |
| `pins.P.dir`, `pins.P.use` | must be one of ... |
| `pins.VPWR` etc. | every cell has the pin .. |
| `columns[i]` | must be a dict |
| `columns[i].<key>` | unknown key; `slot`/`kind` missing |
| `columns[i].slot` | slot '..' outside the cell (1 .. 2*sites-1 for N sites); columns must be in increasing slot order |
| `columns[i].p` / `.n` | missing (use - for no diffusion) |
| `columns[i].reach` | must be rail or full |
| `columns[i].net` | missing |
| `columns[i].wp` / `.wn` | missing (0 for no device); must be a width in um; width .. below the minimum device width (0.42 p / 0.36 n); width .. does not fit the <template> device row (max .. um) |
| `columns[i].kind` | unknown kind '..' (sd, gate or node) |
| `columns` | gate net '..' is neither a pin nor an internal node on a diffusion |
| `polycontacts.NET` | gate net '..' has no poly contact; no gate carries net '..' |
| `polycontacts.NET.slot` | outside the cell |
| `pinshapes.P` | signal pin '..' has no pin shape; '..' is not a pin |
| `pins.P` | signal pin '..' is on no gate and no diffusion |
| `pinshapes.P.slots` / `.span` / `.level` | missing; slot '..' outside the cell; must be pinbar, device, res or met1; a met1 pin needs a level |
| `straps.NET`, `straps.NET.slots` | not a net; missing; give two slots; slot outside the cell |
| `resistors.R.*` | must be a dict; missing; slot outside; half must be n or p; l not a length; net not a pin; inner end is the half's own supply |
| `islands.NET.*` | not a power pin of its own; must be a dict; missing; slot outside; (geometry) no device, ntap too close, island too tall, diffusion crosses the island's edge, island PMOS too narrow |
| `wires[i].*` | must be a dict; missing; unknown layer; net unknown; fewer than two points; point not {SLOT LEVEL}; unknown level; diagonal step; `v` only on met1 |
| `taps` | slot '..' outside the cell |
| `columns` (geometry) | <side>-side gates .. um share one diffusion: give them one width or a break; <side> diffusion at slot .. has no gate |
| `columns[i].vtp` / `.vtn` | unknown flavour '..' (standard, hvt or lvt) |
| `columns[i].l` | gate length must be a number >= 0.15 um |
| `columns(slot S).vtn` / `.vtp` (geometry) | there is no nfet of flavour hvt in sky130A; a F1 T1 .. um from a F2 T2: keep .. um (or one flavour) |
| `columns(slot S).l` (geometry) | an lvt pfet needs a gate length of 0.35 um or more (poly.1b) |
| `vt`, `vt.p`, `vt.n` | must be a dict {p FLAVOUR n FLAVOUR}; unknown flavour |
| `pitch` | must be min; a cell with a well island keeps the template's slot pitch |
| `polycontacts.NET.pad` | must be x or y |
| `columns(slot S).<side>` (geometry) | no room for a contact on .. (device too narrow) |

Template checks: unknown or missing key; `height slot_pitch pc_y rail_reach` must be positive numbers; `implant` needs `nsdm_top psdm_bot npc_lo npc_hi`; slot_pitch must be half the site width; ndev and pdev need ylo < yhi; `site own` is 0 or 1; `vt` needs a known `default` flavour per device type, and a band (flavour, ylo, yhi) at least 0.38 um tall (hvtp.1, lvtn.1a).

| `columns[i].net` / `.netp` / `.netn` | give net, or netp and netn (a split gate), not both; missing (a split gate names both) |
| `columns[i]` | a split gate has a device on both sides |
| `polycontacts.NET.level` | must be pc or pp; the p/n side of a split gate takes its contact at level pp/pc; an n-only gate takes its contact at pc (geometry) |
| `polycontacts` (geometry) | a pp poly contact too close to a PMOS wider than 0.42 um |
| `columns(slot S)` (geometry) | no room for a split gate (pc and pp bars closer than poly.2); a node column at a diffusion's end |

Not checked: a polycontact entry without `slot` raises a raw Tcl error (`key "slot" not known in dictionary`). Also unchecked: contact-to-contact or gate-to-gate columns 1 slot apart, diffusion within the diff keepout, and li1 spacing between straps on adjacent slots. DRC catches these.

## Worked example: inv_1 (3 sites)

```
pitch min
columns {
    {slot 1 kind sd   p VPWR n VGND reach rail}
    {slot 2 kind gate net A wp 1.00 wn 0.65}
    {slot 3 kind sd   p Y    n Y}
}
polycontacts {A {slot 1}}
pinshapes { A {slots {1} span pinbar}  Y {slots {3} span device} }
```

Values from `cell_geometry` in ds272 (W 1.38, x0 0.045; ds333 in brackets, W 1.44, x0 0.075):

| Shape | ds272 [ds333] |
|---|---|
| n diffusion (one group: sd 1, gate 2, sd 3) | x 0.135..0.815, y 0.235..0.885 [0.165..0.845, 0.37..1.02] |
| p diffusion | x 0.135..0.815, y 1.485..2.485 [0.165..0.845, 2.095..3.095] |
| VGND contact (reach rail) / li1 | y 0.295..0.635 / li1 0..0.715 [0.43..0.82 / 0..0.90] |
| VPWR contact (reach rail) / li1 | y 2.085..2.425 / li1 2.005..H [2.645..3.035 / 2.565..H] |
| Y contacts (signal limits) | n 0.335..0.825, p 1.545..2.385 [n 0.43..0.96, p 2.155..2.995] |
| Gate poly | x 0.40..0.55, y 0.105..2.615 (0.13 endcap, poly.8) [0.43..0.58, 0.24..3.225] |
| Device | pfethvt over the p gate (hvtp band 1.25..2.72 in the GDS) [nfetlvt over the n gate; lvtn grown by Magic] |
| Poly contact A | in slot 1's free middle, x 0.26; licon 0.175..0.345 x 1.075..1.245 [0.205..0.375 x 1.36..1.53] |
| Pin A (pinbar, widened over track 0.23 [0.24]) | li1 0.145..0.345 x 0.885..1.835 [0.155..0.375 x 1.07..2.395] |
| Pin Y (device, slot 3 on track 0.69 [0.72]) | li1 0.605..0.775 x 0.255..2.465 [0.635..0.805 x 0.255..3.075] |
