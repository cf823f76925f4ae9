#!/usr/bin/env bash
# Adding a cell is adding a folder: a copy of the tree gets cells/inv_1/ copied as NEW (the
# name changed in its four files, nothing else edited), and NEW goes through retarget, DRC in
# context (both decks), LVS, the model check, the template's LEF and Liberty, in every template.
#   tests/cases/new_cell.sh NEW [swap]   (swap: A and Y swapped in the new schematic; must fail)
set -u
cd "$(dirname "$0")/../.."
new=${1:-inv_new_1}
d=$PWD/build/tests/new_cell/$new
fail() { echo "NEW CELL $new: FAIL ($*)"; exit 1; }
tests/cases/tree_copy.sh $d || fail "copy"
cp -r cells/inv_1 $d/cells/$new
# inv_1 as a whole word, not the kit's sky130_fd_sc_hd__inv_1.
sed -i -E "s/(^|[^_a-z0-9])inv_1([^_a-z0-9]|$)/\1$new\2/g" $d/cells/$new/*
grep -q "name  *$new" $d/cells/$new/layout.tcl || fail "rename"
if [ "${2:-}" = swap ]; then
    sed -i '/^X/ { s/ A / @ /g; s/ Y / A /g; s/ @ / Y /g }' $d/cells/$new/schematic.spice
    cmp -s cells/inv_1/schematic.spice $d/cells/$new/schematic.spice && fail "swap changed nothing"
fi
cd $d
templates=$(ls templates/*.tcl | xargs -n1 basename | sed 's/\.tcl$//')
targets=""
for t in $templates; do
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    targets="$targets build/$t/ctx/tb_$new.gds build/$t/ext/$p$new.spice build/$t/sch/$new.spice build/views/lef/$t.lef build/views/liberty/$t/tt/$new.lib"
done
make -j"$(nproc)" $targets > make.log 2>&1 || { tail -20 make.log; fail "make, see $d/make.log"; }
source tests/lib.sh
for t in $templates; do
    p=$(q templates/$t.tcl prefix); o=build/new_cell_checks/$t; mkdir -p $o
    checks/drc_magic.sh build/$t/ctx/tb_$new.gds ${p}tb_$new $o/drc_magic.txt || fail "$t DRC magic"
    checks/drc_klayout.sh build/$t/ctx/tb_$new.gds ${p}tb_$new $PWD/$o/drc_klayout.lyrdb || fail "$t DRC klayout"
    checks/lvs.sh build/$t/ext/$p$new.spice $p$new build/$t/sch/$new.spice $new $o/lvs.rpt || fail "$t LVS"
    checks/sim_vs_model.sh build/$t/ext/$p${new}_pex.spice $p$new cells/$new/model.v $new tt $o/sim || fail "$t sim"
    grep -q "^MACRO $p$new\$" build/views/lef/$t.lef || fail "$t: no MACRO in the LEF view"
    $PYTHON checks/lef_vs_gds.py build/views/lef/$t.lef build/$t/cells || fail "$t LEF vs GDS"
    grep -q "cell (\"$p$new\")" build/views/liberty/$t/tt/$new.lib || fail "$t: no Liberty cell"
done
checks/models_yosys.sh cells $new || fail "model"
echo "NEW CELL $new: PASS (retarget, DRC x2, LVS, sim tt, LEF, Liberty in $(echo $templates))"
