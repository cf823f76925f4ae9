#!/usr/bin/env python3
"""A damaged copy of a built cell whose signal pin PIN keeps exactly N hit points (issue 31).

The hit points are pin_access.py's own (the same tracks, landing and pin shape). The N kept are
those nearest the pin's label; at every other one a 10 nm square of li1 is cut out of the pin at
the track crossing, which spoils that landing alone (crossings are a track pitch apart, landings
0.17 um wide). The cell is flattened in the copy (the check reads geometry only).

Usage: pin_access_faults.py GDS TOPCELL XPITCH XOFF YPITCH YOFF PIN N OUT.gds
Exits 2 if the pin has N hit points or fewer to begin with (nothing to cut), or if the copy
does not come out with exactly N.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pin_access as pa  # noqa: E402

HOLE = 0.01


def main():
    if len(sys.argv) != 10:
        sys.exit(__doc__)
    gds, top = sys.argv[1], sys.argv[2]
    tracks = tuple(map(float, sys.argv[3:7]))
    pin, n, out = sys.argv[7], int(sys.argv[8]), sys.argv[9]
    layout, cell = pa.load(gds, top)
    if cell is None:
        print(f"pin_access_faults: no cell {top} in {gds}")
        return 2
    labels = pa.pin_labels(layout, cell)
    if pin not in labels:
        print(f"pin_access_faults: no li1 label {pin} in {top}")
        return 2
    hits = pa.hit_points(pa.pin_shape(layout, cell, labels[pin]), layout.dbu, *tracks)
    if len(hits) <= n:
        print(f"pin_access_faults: {top} {pin} has {len(hits)} hit points, not more than {n}: nothing to cut")
        return 2
    lab = labels[pin][0].to_dtype(layout.dbu)
    hits.sort(key=lambda h: ((h[0] - lab.x) ** 2 + (h[1] - lab.y) ** 2, h))
    cut = hits[n:]
    cell.flatten(-1, True)
    li = layout.layer(*pa.LI1)
    holes = db.Region()
    for x, y in cut:
        holes.insert(db.DBox(x - HOLE / 2, y - HOLE / 2, x + HOLE / 2, y + HOLE / 2).to_itype(layout.dbu))
    left = db.Region(cell.shapes(li)) - holes
    cell.shapes(li).clear()
    cell.shapes(li).insert(left)
    after = pa.hit_points(pa.pin_shape(layout, cell, labels[pin]), layout.dbu, *tracks)
    if len(after) != n:
        print(f"pin_access_faults: {top} {pin} came out with {len(after)} hit points, not {n}")
        return 2
    layout.write(out)
    print(f"{top} {pin}: {len(hits)} hit points, cut to {n} {after} (li1 cut at {cut})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
