# drawshift

A standard-cell library for SKY130 (sky130A) and the tool that draws it. Each cell is written
once as a symbolic Tcl dict (`cells/`); the retargeter (`tcl/`, Magic 8.3 Tcl) paints it into a
row template (`templates/`): **ds272**, a 2.72 um row that abuts sky130_fd_sc_hd, and **ds333**,
a 3.33 um row with 9 tracks of 0.37 um and a 0.48 um site of our own. Every cell is checked in
both rows by DRC (Magic full and the kit's KLayout deck), LVS (netgen against a hand-written
schematic), post-extraction ngspice against a Verilog model, and pin access.

## On a fresh machine of this kind

    make          # builds every cell in every template with its views into build/
    make check    # runs every test; ends with "N passed, N failed"

Nothing needs installing: both use the tools already on the machine (below) and the kit in
`$PDK_ROOT` (default `/opt/pdk`). `make check` runs `make` first. Use `make -j$(nproc)`.

## Layout of the tree

| folder | what |
|---|---|
| `templates/` | row templates as data (`ds272.tcl`, `ds333.tcl`); documented in `docs/templates.md` |
| `tcl/` | the retargeter: `schema.tcl` (validation), `geometry.tcl` (symbolic to shapes), `retarget.tcl` (Magic painting, .mag/GDS/LEF), `rules.tcl` (rule values), `query.tcl` |
| `cells/` | one symbolic description per cell; format in `docs/cell-format.md` |
| `schematics/` | hand-written SPICE per cell (LVS reference) |
| `models/` | behavioural Verilog per cell |
| `checks/` | runners: `drc_magic.sh`, `drc_klayout.sh`, `extract.sh`, `lvs.sh`, `sim_vs_model.sh`, `pin_access.py`, `place_array.py` (cells in context), `faults.tcl` (damaged copies) |
| `bench/` | ngspice helpers |
| `tests/` | `run.sh` (the test runner), `lib.sh`, `cases/` (our own inputs: bad cell descriptions, runner self-tests), `fixtures/` |
| `docs/` | templates, cell format, `refs/` (reference documents, copied by `make refs`) |
| `build/` | everything built (GDS, .mag, LEF, extraction, logs); ignored by git |

## What `make check` proves (per template, per logic cell)
- DRC zero errors, Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol, offgrid on), on the
  cell between two tap cells and on a two-row abutment array (mirrored in x, rows sharing a rail).
- LVS match (netgen, kit setup; "match uniquely" and no property errors).
- ngspice on the C-extracted netlist at tt (1.80 V, 25 C) and ss (1.60 V, **100 C**) agrees with
  the Verilog model on every vector (full swing: >= 90 % / <= 10 % of VDD).
- Pin access: at least 2 hit points per signal pin on the template's li1 tracks.
- Each check is shown to fail on a damaged copy built from the clean source (`checks/faults.tcl`):
  li1 spacing cut (both DRC decks), the gate's only contact removed (LVS), A/Y swapped in the
  schematic (LVS), output pin shifted off-track (pin access). Malformed cell descriptions stop with
  a message naming the cell and field and leave nothing behind (`tests/cases/bad_cells/`).

## Tools (tested with)
magic 8.3.629, netgen 1.5.321, KLayout 0.30.8 (with its Python module `klayout.db` for
`place_array.py` and `pin_access.py`, already in the machine's python3), ngspice-45,
Icarus Verilog 13.0, OpenROAD 26Q2, Tcl 8.6. Kit: sky130A under `$PDK_ROOT`. No tool named in the
brief is replaced.
