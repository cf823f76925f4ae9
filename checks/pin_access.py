#!/usr/bin/env python3
"""Pin access: count, for each signal pin of a built cell, the hit points on the template's li1 tracks.

A hit point is a crossing of a horizontal and a vertical li1 track where an mcon landing
(0.17 x 0.17, li1 enclosure 0) centred on the crossing lies wholly inside the pin's li1 shape.
The pin's shape is the merged li1 polygon under the pin's label, read from the GDS.

Usage: pin_access.py GDS TOPCELL XPITCH XOFF YPITCH YOFF MIN PIN [PIN ...]
Prints one line per pin `PINACCESS TOPCELL PIN: N hit points` and exits 1 if any pin has
fewer than MIN, has no label, or the cell is missing.
"""
import sys

import klayout.db as db

LI1 = (67, 20)
LI1_LABEL = (67, 5)
LANDING = 0.17


def load(gds, top):
    """The layout and its cell TOP (None if TOP is not in GDS)."""
    layout = db.Layout()
    layout.read(gds)
    return layout, (layout.cell(top) if layout.has_cell(top) else None)


def pin_labels(layout, cell):
    """Pin name -> label points on li1 (layer 67/5)."""
    labels = {}
    for s in cell.shapes(layout.layer(*LI1_LABEL)).each():
        if s.is_text():
            labels.setdefault(s.text.string, []).append(db.Point(s.text.x, s.text.y))
    return labels


def pin_shape(layout, cell, points):
    """The merged li1 polygons under the label POINTS (an empty region: the label is not on li1)."""
    li = db.Region(cell.begin_shapes_rec(layout.layer(*LI1))).merged()
    shape = db.Region()
    for poly in li.each():
        if any(poly.inside(p) for p in points):
            shape.insert(poly)
    return shape


def hit_points(shape, dbu, xp, xo, yp, yo):
    """Crossings of the li1 tracks where an mcon landing lies wholly inside SHAPE, as (x, y) in um."""
    sb = shape.bbox().to_dtype(dbu)
    half = LANDING / 2
    hits = []
    kx = int((sb.left - xo) // xp)
    while xo + kx * xp <= sb.right:
        x = xo + kx * xp
        ky = int((sb.bottom - yo) // yp)
        while yo + ky * yp <= sb.top:
            y = yo + ky * yp
            land = db.Region(db.DBox(x - half, y - half, x + half, y + half).to_itype(dbu))
            if (land - shape).is_empty():
                hits.append((round(x, 3), round(y, 3)))
            ky += 1
        kx += 1
    return hits


def main():
    if len(sys.argv) < 9:
        sys.exit(__doc__)
    gds, top = sys.argv[1], sys.argv[2]
    xp, xo, yp, yo = map(float, sys.argv[3:7])
    need = int(sys.argv[7])
    pins = sys.argv[8:]

    layout, cell = load(gds, top)
    if cell is None:
        print(f"PINACCESS {top}: FAIL (no cell {top} in {gds})")
        return 1
    labels = pin_labels(layout, cell)

    bad = 0
    for pin in pins:
        if pin not in labels:
            print(f"PINACCESS {top} {pin}: FAIL (no li1 label)")
            bad += 1
            continue
        shape = pin_shape(layout, cell, labels[pin])
        if shape.is_empty():
            print(f"PINACCESS {top} {pin}: FAIL (label not on li1)")
            bad += 1
            continue
        hits = hit_points(shape, layout.dbu, xp, xo, yp, yo)
        verdict = "ok" if len(hits) >= need else f"FAIL (minimum {need})"
        print(f"PINACCESS {top} {pin}: {len(hits)} hit points {verdict} {hits}")
        bad += len(hits) < need
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
