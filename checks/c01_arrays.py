#!/usr/bin/env python3
"""Case c-01's arrangement, exactly as the case gives it, for every cell, into one GDS.

Usage: c01_arrays.py OUT.gds PREFIX HEIGHT TAP CELL [CELL ...] --gds G --lef L ...
  For every CELL a cell PREFIXc01_CELL: three rows of `TAP CELL TAP`, abutted, the same x in
  every row, nothing flipped in x: row 0 upright, row 1 mirrored about x sharing row 0's VPWR
  rail, row 2 upright sharing row 1's VGND rail (checks/place_array.py's rows). Each is
  flattened (its own geometry only: an error found in it is its own) and stands once in the
  top cell PREFIXc01, in one column, GAP um apart, so that both DRC decks check each on its own
  in one run (checks/case_c01.sh): Magic cell by cell, KLayout on the top cell with each error
  counted to the arrangement holding it.
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from place_array import lef_sizes, place_rows, read_layout, write_top  # noqa: E402

GAP = 20.0   # um between arrangements: far beyond every rule distance of both decks


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("prefix")
    ap.add_argument("height", type=float)
    ap.add_argument("tap")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--lef", action="append", required=True)
    a = ap.parse_args()
    sizes = lef_sizes(a.lef)
    layout = read_layout(a.gds)
    p = a.prefix
    arr = []
    for c in a.cells:
        cell = layout.create_cell(f"{p}c01_{c}")
        row = f"{p}{a.tap} {p}{c} {p}{a.tap}"
        place_rows(layout, cell, [row, row, row], sizes, a.height)
        arr.append(cell)
    for cell in arr:
        cell.flatten(True)
    top = layout.create_cell(f"{p}c01")
    y = 0.0
    for cell in arr:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0.0, y)))
        y += 3 * a.height + GAP
    write_top(layout, top, a.out)


if __name__ == "__main__":
    main()
