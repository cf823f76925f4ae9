#!/usr/bin/env bash
# Device flavours and gate lengths from the format to LVS: tests/cases/flavour_inv (lvt PMOS at
# L 0.35, lvt NMOS, both overriding the template) is built in TEMPLATE, checked by both DRC
# decks between tap cells, extracted, and LVS-matched against its hand-written schematic.
#   tests/cases/flavour_inv.sh TEMPLATE [standard]
# standard: the schematic's PMOS changed to the standard-Vt pfet_01v8 (must be caught by LVS).
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
t=$1 p=$(q templates/$1.tcl prefix) c=flavour_inv
o=build/tests/flavour/$t${2:+_$2}; rm -rf $o; mkdir -p $o/cells
fail() { echo "FLAVOUR $t: FAIL ($*)"; exit 1; }
DS_TEMPLATE=templates/$t.tcl DS_CELL=tests/cases/$c/layout.tcl DS_OUT=$o/cells $MAGIC tcl/retarget.tcl > $o/retarget.log 2>&1 < /dev/null || fail "retarget, see $o/retarget.log"
$PYTHON checks/place_array.py $o/tb.gds ${p}tb_$c $(q templates/$t.tcl height) "${p}tap_1 $p$c ${p}tap_1" \
    --gds $o/cells/$p$c.gds --gds build/$t/cells/${p}tap_1.gds --lef $o/cells/$p$c.lef --lef build/$t/cells/${p}tap_1.lef || fail "place"
checks/drc_magic.sh $o/tb.gds ${p}tb_$c $o/drc_magic.txt || fail "DRC magic"
checks/drc_klayout.sh $o/tb.gds ${p}tb_$c $PWD/$o/drc_klayout.lyrdb || fail "DRC klayout"
checks/extract.sh $o/cells/$p$c.gds $p$c $o/ext > /dev/null || fail "extract"
sch=tests/cases/$c/schematic.spice
if [ "${2:-}" = standard ]; then
    sed 's/pfet_01v8_lvt/pfet_01v8/' $sch > $o/sch.spice; sch=$o/sch.spice
    cmp -s tests/cases/$c/schematic.spice $sch && { echo "ERROR: damage changed nothing"; exit 2; }
fi
checks/lvs.sh $o/ext/$p$c.spice $p$c $sch $c $o/lvs.rpt || fail "LVS"
grep -q 'sky130_fd_pr__pfet_01v8_lvt .*l=0.35' $o/ext/$p$c.spice || fail "no lvt pfet at L 0.35 extracted"
echo "FLAVOUR $t: PASS (lvt pfet L 0.35 and lvt nfet drawn, DRC clean in both decks, LVS match)"
