#!/usr/bin/env python3
"""Every cell-in-context GDS of a template (tb_<cell>, abut_<cell>) in one GDS, for one DRC run
per deck (tests/run.sh: <T>.contexts.drc_magic, <T>.contexts.drc_klayout).

Usage: contexts_gds.py OUT.gds TOP CONTEXT.gds [CONTEXT.gds ...]
  Each CONTEXT.gds's top cell is flattened (its own geometry only: an error found in it is its
  own) and stands once, under its own name, in the top cell TOP, in one column GAP um apart:
  checks/drc_magic.sh checks each by name on its own, checks/drc_klayout.sh counts each error to
  the context holding it. One run of a deck against one per context: the KLayout deck's start
  (about 4 s of CPU) was most of each of 188 runs.
"""
import sys

import klayout.db as db

GAP = 20.0   # um between contexts: far beyond every rule distance of both decks


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    out, top_name, files = sys.argv[1], sys.argv[2], sys.argv[3:]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    y = 0.0
    for f in files:
        src = db.Layout()
        src.read(f)
        tops = src.top_cells()
        if len(tops) != 1:
            sys.exit(f"contexts_gds: {f} has {len(tops)} top cells, want 1")
        cell = tops[0]
        if layout.has_cell(cell.name):
            sys.exit(f"contexts_gds: context {cell.name} given twice")
        cell.flatten(True)
        if cell.bbox().empty():
            sys.exit(f"contexts_gds: {f}: {cell.name} is empty")
        new = layout.create_cell(cell.name)
        new.copy_shapes(cell)
        box = new.dbbox()
        top.insert(db.DCellInstArray(new.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        y += box.height() + GAP
    layout.write(out)
    print(f"contexts_gds: {len(files)} contexts in {top_name} ({out})")


if __name__ == "__main__":
    main()
