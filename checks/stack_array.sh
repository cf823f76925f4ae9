#!/usr/bin/env bash
# Build one stacked-row array of case c-01 (checks/stack_rows.tcl) into a GDS:
#   checks/stack_array.sh TEMPLATE MODE OUT.gds [KITLIB KIT.gds KIT.lef "K ..." "SKIP ..."]
# MODE aligned, fx, mixed (our cells only) or kit (our cells between rows of the kit's, which
# needs the kit arguments; the kit cells closest to a row edge, checks/kit_edge.py, get rows of
# their own after the named K). The top cell is <prefix>rows_<MODE>. Our cells come from
# build/<T>/cells/, or from DS_CELLS_FIRST (a folder of damaged copies, for the fault jobs) where
# it holds them; DS_ROWS names a rows file to place instead of making one (a fault job re-places
# the clean array's rows). The rows are written next to OUT.gds (OUT.rows).
set -eu
[ $# -eq 3 ] || [ $# -eq 8 ] || { echo "usage: $0 TEMPLATE MODE OUT.gds [KITLIB KIT.gds KIT.lef \"K ...\" \"SKIP ...\"]" >&2; exit 2; }
t=$1 mode=$2 out=$3
p=$(tclsh tcl/query.tcl templates/$t.tcl prefix); H=$(tclsh tcl/query.tcl templates/$t.tcl height)
tap=$(tclsh tcl/cells.tcl tap)
cells=$(tclsh tcl/cells.tcl list)
args=()
for c in $cells; do
    d=build/$t/cells
    [ -n "${DS_CELLS_FIRST:-}" ] && [ -s "$DS_CELLS_FIRST/$p$c.gds" ] && d=$DS_CELLS_FIRST
    args+=(--gds "$d/$p$c.gds" --lef "$d/$p$c.lef")
done
mkdir -p "$(dirname "$out")"
rows=${out%.gds}.rows
if [ -n "${DS_ROWS:-}" ]; then
    [ "$(realpath -m "$DS_ROWS")" = "$(realpath -m "$rows")" ] || cp "$DS_ROWS" "$rows"
elif [ "$mode" = kit ]; then
    ks="$7 $(python3 checks/kit_edge.py "$5" "$6" | tr '\n' ' ')"
    tclsh checks/stack_rows.tcl kit templates/$t.tcl "$4" "$6" "$ks" "$8" $cells > "$rows"
else
    tclsh checks/stack_rows.tcl "$mode" templates/$t.tcl "$tap" $(tr ' ' '\n' <<< "$cells" | grep -vx "$tap") > "$rows"
fi
[ "$mode" = kit ] && args+=(--gds "$5" --lef "$6")
mapfile -t r < "$rows"
python3 checks/place_array.py "$out" "${p}rows_$mode" "$H" "${r[@]}" "${args[@]}"
