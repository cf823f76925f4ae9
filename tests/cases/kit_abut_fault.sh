#!/usr/bin/env bash
# A damaged copy of inv_1 (checks/faults.tcl FAULT) placed in the kit's rows as the kit_abut
# array places every cell (checks/kit_rows.tcl); the kit's KLayout deck must catch it.
#   tests/cases/kit_abut_fault.sh TEMPLATE KITLIB KITGDS KITLEF FAULT
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
t=$1 kit=$2 kgds=$3 klef=$4 f=$5 c=inv_1
p=$(q templates/$t.tcl prefix)
out=$(build_fault $t $c $f kit_abut) || { echo "$out"; exit 2; }
cmp -s $out/cells/$p$c.gds build/$t/cells/$p$c.gds && { echo "ERROR: damage changed nothing"; exit 2; }
mapfile -t rows < <(tclsh checks/kit_rows.tcl templates/$t.tcl $kit $c tap_1)
$PYTHON checks/place_array.py $out/kit_abut.gds ${p}kit_abut $(q templates/$t.tcl height) "${rows[@]}" \
    --gds $kgds --gds $out/cells/$p$c.gds --gds $out/cells/${p}tap_1.gds \
    --lef $klef --lef $out/cells/$p$c.lef --lef $out/cells/${p}tap_1.lef || exit 2
expect_caught "$f of $c among the kit's cells by the kit's deck" "DRC klayout ${p}kit_abut: [1-9][0-9]* errors" \
    checks/drc_klayout.sh $out/kit_abut.gds ${p}kit_abut $PWD/$out/drc_klayout.lyrdb
