#!/usr/bin/env python3
"""LEF against layout: every MACRO of a LEF is checked against the GDS of its cell.

Usage: lef_vs_gds.py LEF GDSDIR   (the cell M is read from GDSDIR/M.gds)

The layout's nets are traced with KLayout (li1 - mcon - met1, named by the labels Magic
writes: li1 67/5, met1 68/5, met2 69/5; nwell 64/20 named by 64/5, pwell 122/16 named by 64/59).
  - each PIN RECT must be covered by shapes of its layer on the layout net of the pin's name;
  - each OBS RECT must be covered by layout shapes of its layer (the contact cuts too: mcon
    67/44, via 68/44);
  - all li1, met1 and met2 of the layout must be covered by the LEF (pins and OBS together),
    every mcon and via cut by an OBS RECT of its layer (the router keeps its vias off them);
  - the labelled nets of the layout and the LEF's pins must be the same names.
Prints `LEFVSGDS M: PASS (...)` or one `LEFVSGDS M: FAIL ...` line per finding; exits 1 on
any failure, on a missing cell or GDS, or on a LEF with no MACRO.
"""
import os
import re
import sys

import klayout.db as db

# LEF layer -> (shape layer, label layer); mcon joins li1 and met1.
LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5)),
          "nwell": ((64, 20), (64, 5)), "pwell": ((122, 16), (64, 59))}
MCON = (67, 44)
VIA1 = (68, 44)
ROUTE = ("li1", "met1", "met2")
CUTS = {"mcon": MCON, "via": VIA1}


def read_lef(path):
    """{macro: {"pins": {name: [(layer, x1, y1, x2, y2)]}, "obs": [...]}} in um."""
    macros, cur, pin, where, layer = {}, None, None, None, None
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            cur = macros.setdefault(w[1], {"pins": {}, "obs": []})
            where = None
        elif cur is None:
            continue
        elif w[0] == "PIN":
            pin = w[1]
            cur["pins"].setdefault(pin, [])
            where = "pin"
        elif w[0] == "OBS":
            where = "obs"
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            r = (layer,) + tuple(float(v) for v in w[1:5])
            if where == "pin":
                cur["pins"][pin].append(r)
            elif where == "obs":
                cur["obs"].append(r)
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            where = None
        elif w[0] == "END" and len(w) == 1 and where == "obs":
            where = None
    return macros


def box(r, dbu):
    return db.Box(*(int(round(v / dbu)) for v in r[1:5]))


def check_macro(name, m, gds):
    fails = []
    if not os.path.exists(gds):
        return [f"no GDS {gds}"]
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(name):
        return [f"no cell {name} in {gds}"]
    cell = layout.cell(name)
    dbu = layout.dbu
    # Wells as the silicon has them: the p substrate is the cell minus nwell (Magic's 122/16 is
    # only the pin label's tile), and a tap (tap & nsdm in nwell, tap & psdm in the substrate)
    # ties a well to the li1 above through its licon. Derived layers are added to the layout.
    def reg(ld):
        return db.Region(cell.begin_shapes_rec(layout.layer(*ld)))
    nwell_r, tap_r = reg((64, 20)), reg((65, 44))
    derived = {"pwell": db.Region(cell.bbox()) - nwell_r,
               "ntap": tap_r & reg((93, 44)), "ptap": tap_r & reg((94, 20)),
               "tapcon": reg((66, 44)) & tap_r}
    dl = {}
    for k, r in derived.items():
        dl[k] = layout.layer(1000 + len(dl), 0)
        cell.shapes(dl[k]).insert(r)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    shape, label = {}, {}
    for ln, (s, t) in LAYERS.items():
        src = dl["pwell"] if ln == "pwell" else layout.layer(*s)
        shape[ln] = l2n.make_layer(src, ln)
        label[ln] = l2n.make_text_layer(layout.layer(*t), ln + "_label")
        l2n.connect(shape[ln])
        l2n.connect(shape[ln], label[ln])
    mcon = l2n.make_layer(layout.layer(*MCON), "mcon")
    l2n.connect(mcon)
    l2n.connect(shape["li1"], mcon)
    l2n.connect(mcon, shape["met1"])
    # via1 joins met1 and met2 (cells with met2 wires: dfxtp_1).
    via1 = l2n.make_layer(layout.layer(*VIA1), "via1")
    l2n.connect(via1)
    l2n.connect(shape["met1"], via1)
    l2n.connect(via1, shape["met2"])
    taps = {k: l2n.make_layer(dl[k], k) for k in ("ntap", "ptap", "tapcon")}
    for k in taps:
        l2n.connect(taps[k])
    l2n.connect(shape["nwell"], taps["ntap"])
    l2n.connect(shape["pwell"], taps["ptap"])
    l2n.connect(taps["ntap"], taps["tapcon"])
    l2n.connect(taps["ptap"], taps["tapcon"])
    l2n.connect(taps["tapcon"], shape["li1"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(name)
    if circ is None:
        return ["no top circuit after extraction"]
    # Net name -> layer -> Region. A net with several labels is known under each of them.
    nets = {}
    for net in circ.each_net():
        if not net.name:
            continue
        for n in net.name.split(","):
            for ln in LAYERS:
                nets.setdefault(n, {}).setdefault(ln, db.Region()).insert(l2n.shapes_of_net(net, shape[ln], True))
    allshapes = {ln: db.Region(cell.begin_shapes_rec(dl["pwell"] if ln == "pwell" else layout.layer(*LAYERS[ln][0]))).merged() for ln in LAYERS}

    covered = {ln: db.Region() for ln in ROUTE}
    for pin, rects in sorted(m["pins"].items()):
        if not rects:
            fails.append(f"pin {pin} has no RECT")
        for r in rects:
            ln = r[0]
            if ln not in LAYERS:
                fails.append(f"pin {pin} on layer {ln}, not a layer of the layout check")
                continue
            on = nets.get(pin, {}).get(ln, db.Region())
            if not (db.Region(box(r, dbu)) - on).is_empty():
                fails.append(f"pin {pin} {ln} RECT {' '.join(f'{v:.3f}' for v in r[1:])} not on layout net {pin}")
            if ln in covered:
                covered[ln].insert(box(r, dbu))
    cuts = {ln: db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged() for ln, ld in CUTS.items()}
    cut_covered = {ln: db.Region() for ln in CUTS}
    for r in m["obs"]:
        ln = r[0]
        if ln in CUTS:
            if not (db.Region(box(r, dbu)) - cuts[ln]).is_empty():
                fails.append(f"OBS {ln} RECT {' '.join(f'{v:.3f}' for v in r[1:])} not on a layout {ln} cut")
            cut_covered[ln].insert(box(r, dbu))
            continue
        if ln not in LAYERS:
            fails.append(f"OBS on layer {ln}, not a layer of the layout check")
            continue
        if not (db.Region(box(r, dbu)) - allshapes[ln]).is_empty():
            fails.append(f"OBS {ln} RECT {' '.join(f'{v:.3f}' for v in r[1:])} not on layout {ln}")
        if ln in covered:
            covered[ln].insert(box(r, dbu))
    for ln in ROUTE:
        left = allshapes[ln] - covered[ln]
        if not left.is_empty():
            b = left.bbox()
            fails.append(f"layout {ln} not in the LEF (pins or OBS): {left.count()} pieces within "
                         f"{b.left * dbu:.3f} {b.bottom * dbu:.3f} {b.right * dbu:.3f} {b.top * dbu:.3f}")
    for ln in CUTS:
        left = cuts[ln] - cut_covered[ln]
        if not left.is_empty():
            b = left.bbox()
            fails.append(f"layout {ln} cuts not in the LEF's OBS: {left.count()} within "
                         f"{b.left * dbu:.3f} {b.bottom * dbu:.3f} {b.right * dbu:.3f} {b.top * dbu:.3f}")
    labelled = set()
    for ln, (s, t) in LAYERS.items():
        for sh in cell.shapes(layout.layer(*t)).each():
            if sh.is_text():
                labelled.add(sh.text.string)
    if labelled != set(m["pins"]):
        fails.append(f"layout labels {sorted(labelled)} but LEF pins {sorted(m['pins'])}")
    return fails


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    lef, gdsdir = sys.argv[1:]
    if not os.path.exists(lef):
        print(f"LEFVSGDS {lef}: FAIL (no such file)")
        return 1
    macros = read_lef(lef)
    if not macros:
        print(f"LEFVSGDS {lef}: FAIL (no MACRO)")
        return 1
    bad = 0
    for name, m in macros.items():
        fails = check_macro(name, m, os.path.join(gdsdir, name + ".gds"))
        for f in fails:
            print(f"LEFVSGDS {name}: FAIL {f}")
        if fails:
            bad += 1
        else:
            n = sum(len(r) for r in m["pins"].values())
            print(f"LEFVSGDS {name}: PASS ({len(m['pins'])} pins, {n} pin rects, {len(m['obs'])} OBS rects)")
    print(f"LEFVSGDS {lef}: {len(macros) - bad} of {len(macros)} cells agree with the layout")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
