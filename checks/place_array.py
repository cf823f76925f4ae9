#!/usr/bin/env python3
"""Place cells abutted in rows into one GDS, for DRC of cells in context.

Usage: place_array.py OUT.gds TOP HEIGHT ROW [ROW ...]
  A ROW is a space-separated list of CELL[:fx]; fx mirrors the cell about its vertical axis.
  Row 0 sits at y=0, upright; row 1 is mirrored about the x axis and shares row 0's top rail,
  row 2 is upright again, and so on, as in a placed block.
  Cells are found in the GDS files given by --gds (repeatable); each cell's width is the SIZE
  of its LEF MACRO given by --lef (repeatable). KLayout's Python is used because Magic's
  getcell needs an interactive box tool.
"""
import argparse
import re
import sys

import klayout.db as db


def lef_sizes(paths):
    sizes = {}
    for p in paths:
        macro = None
        for line in open(p):
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                macro = m.group(1)
            m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
            if m and macro:
                sizes[macro] = (float(m.group(1)), float(m.group(2)))
    return sizes


def read_layout(gds):
    """One layout (1 nm database unit) holding every cell of the GDS files."""
    layout = db.Layout()
    layout.dbu = 0.001
    for g in gds:
        layout.read(g)
    return layout


def write_top(layout, top, out):
    """Write out only what TOP uses: other top cells from the inputs would confuse the DRC decks."""
    for c in list(layout.top_cells()):
        if c.cell_index() != top.cell_index():
            c.prune_cell()
    layout.write(out)


def place_rows(layout, top, rows, sizes, H):
    """Each ROW (a string of CELL[:fx]) into cell top, abutted, rows stacked as in a block."""
    for r, row in enumerate(rows):
        x = 0.0
        for item in row.split():
            name, _, opt = item.partition(":")
            cell = layout.cell(name)
            if cell is None or name not in sizes:
                sys.exit(f"place_array: cell {name} not found in the given GDS/LEF")
            w = sizes[name][0]
            fx = opt == "fx"
            # Upright rows (even) keep y; odd rows are mirrored about x and moved up to share a rail.
            mirror_y = r % 2 == 1
            y0 = (r + 1) * H if mirror_y else r * H
            if fx and mirror_y:
                t = db.DCplxTrans(1, 180, False, x + w, y0)
            elif fx:
                t = db.DCplxTrans(1, 180, True, x + w, y0)
            elif mirror_y:
                t = db.DCplxTrans(1, 0, True, x, y0)
            else:
                t = db.DCplxTrans(1, 0, False, x, y0)
            top.insert(db.DCellInstArray(cell.cell_index(), t))
            x += w


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("top")
    ap.add_argument("height", type=float)
    ap.add_argument("rows", nargs="+")
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--lef", action="append", required=True)
    a = ap.parse_args()

    layout = read_layout(a.gds)
    top = layout.create_cell(a.top)
    place_rows(layout, top, a.rows, lef_sizes(a.lef), a.height)
    write_top(layout, top, a.out)


if __name__ == "__main__":
    main()
