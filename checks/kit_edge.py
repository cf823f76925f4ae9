#!/usr/bin/env python3
"""The kit's logic cells that come closest to a row edge, as the worst neighbours across a rail.

Usage: kit_edge.py KIT.gds KIT.lef  -> one cell name per line (without the library prefix):
for the VGND edge and for the VPWR edge, the single-height logic cell (CLASS CORE with a signal
pin) whose diffusion (65/20), threshold implants (lvtn 125/44, hvtp 78/44) and nwell (64/20, at
the VGND edge) come nearest that edge, ties broken by name. checks/stack_rows.tcl gives each a
row of its own in the kit array, next to the named ones (hd: a41oi_1's diffusion 0.195 um above
VGND; hs: dfrtp_2's 0.135 um, the first by name of those at 0.135).
"""
import re
import sys

import klayout.db as db


def lef_cells(path):
    cells, m = {}, None
    for line in open(path):
        a = re.match(r"MACRO\s+(\S+)", line)
        if a:
            m = a.group(1)
            cells[m] = {"sig": False}
            continue
        if not m:
            continue
        a = re.match(r"\s*CLASS\s+([^;]*?)\s*;", line)
        if a and "cls" not in cells[m]:
            cells[m]["cls"] = a.group(1)
        a = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if a:
            cells[m]["h"] = float(a.group(2))
        if re.match(r"\s*USE\s+SIGNAL", line):
            cells[m]["sig"] = True
    return cells


def main():
    gds, lef = sys.argv[1:3]
    cells = lef_cells(lef)
    H = min(c["h"] for c in cells.values() if "h" in c)
    logic = sorted(n for n, c in cells.items() if c.get("cls") == "CORE" and c["sig"] and abs(c.get("h", 0) - H) < 1e-6)
    ly = db.Layout()
    ly.read(gds)
    picks = []
    for layers, edge in (([(65, 20), (125, 44), (78, 44), (64, 20)], "bottom"), ([(65, 20), (125, 44), (78, 44)], "top")):
        for L in layers:
            li = ly.find_layer(*L)
            if li is None:
                continue
            best = None
            for n in logic:
                c = ly.cell(n)
                if c is None:
                    continue
                r = db.Region(c.begin_shapes_rec(li))
                if r.is_empty():
                    continue
                b = r.bbox()
                d = b.bottom * ly.dbu if edge == "bottom" else H - b.top * ly.dbu
                # the nwell of every cell reaches past the top edge: only its bottom counts
                if d < -1e-6:
                    continue
                if best is None or d < best[0] - 1e-6:
                    best = (d, n)
            if best and best[1] not in picks:
                picks.append(best[1])
    for n in picks:
        print(n.split("__", 1)[1])


if __name__ == "__main__":
    main()
