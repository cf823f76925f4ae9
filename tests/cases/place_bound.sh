#!/usr/bin/env bash
# place_bound.sh TEMPLATE LEF OUTDIR: OpenROAD's own placers (global_placement, then
# detailed_placement) on a netlist of the cells bound to upright rows (tcl/rows.tcl, their LEF
# without X symmetry), eight of each, chained A -> X with an inv_1 between, on a core of a few
# rows; then checks/orient_lef.tcl and checks/island_stacking.tcl judge the placed DEF (every
# orientation as the LEF allows; no bound cell in a mirrored row, none across a rail from
# another). Proves that a real placer honours the LEF's SYMMETRY; with a LEF whose bound cells
# claim X symmetry (the fault job), it puts some in mirrored rows.
set -eu
t=$1 lef=$(realpath "$2") out=$3
p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
site=$(tclsh tcl/query.tcl templates/$t.tcl site name)
mkdir -p "$out"
bound=$(tclsh checks/stack_rows.tcl bound templates/$t.tcl | cut -d: -f1)
[ -n "$bound" ] || { echo "PLACE_BOUND $t: no bound cells"; exit 0; }
{
    echo "module top (input a, output y);"
    n=0
    echo "  wire w0 = a;"
    for c in $bound; do
        for k in 1 2 3 4 5 6 7 8; do
            echo "  wire w$((n + 1)), v$((n + 1));"
            echo "  $p$c u$n (.A(w$n), .X(v$((n + 1))));"
            echo "  ${p}inv_1 i$n (.A(v$((n + 1))), .Y(w$((n + 1))));"
            n=$((n + 1))
        done
    done
    echo "  assign y = w$n;"
    echo "endmodule"
} > "$out/bound.v"
cat > "$out/place.tcl" <<EOF
read_lef \$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $lef
read_verilog $out/bound.v
link_design top
initialize_floorplan -utilization 40 -aspect_ratio 1.0 -core_space 2 -site $site
make_tracks
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
check_placement
write_def $out/bound.def
EOF
openroad -exit -no_init "$out/place.tcl" > "$out/openroad.log" 2>&1 < /dev/null \
    || { echo "PLACE_BOUND $t: FAIL (openroad, see $out/openroad.log)"; exit 1; }
# every cell as the LEF given allows (the fault LEF's X symmetry allows mirrored rows: the
# stacking rule, read from the cell sources, is what catches that one)
tclsh checks/orient_lef.tcl "$out/bound.def" "$lef"
tclsh checks/island_stacking.tcl "$out/bound.def" templates/$t.tcl cells/*/layout.tcl
