#!/usr/bin/env bash
# The LEF view is deterministic: every cell is built again from source (tcl/retarget.tcl into
# build/lef/det/T/cells/) and views/lef/make_lef.tcl run on them; the LEF must be byte-equal to
# the one make built (build/views/lef/T.lef, from build/T/cells). Usage:
# tests/cases/lef_determinism.sh TEMPLATE CELL...
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
t=$1; shift
out=build/lef/det/$t; rm -rf "$out"; mkdir -p "$out/1" "$out/2"
[ -s build/views/lef/$t.lef ] || { echo "ERROR: no build/views/lef/$t.lef (run make)"; exit 2; }
cp build/views/lef/$t.lef $out/1/$t.lef
for c in "$@"; do
    DS_TEMPLATE=templates/$t.tcl DS_CELL=cells/$c/layout.tcl DS_OUT=$out/2/cells \
        $MAGIC tcl/retarget.tcl > "$out/2.$c.log" 2>&1 < /dev/null \
        || { echo "ERROR: $c not built"; cat "$out/2.$c.log"; exit 2; }
done
tclsh views/lef/make_lef.tcl templates/$t.tcl $out/2/cells $out/2/$t.lef "$@" || exit 2
[ -s $out/1/$t.lef ] || { echo "ERROR: empty LEF"; exit 2; }
# The comparison is checks/lef_compare.sh, the one shown to catch a changed byte.
checks/lef_compare.sh $out/1/$t.lef $out/2/$t.lef || { echo "FAIL: LEF $t differs between two builds"; exit 1; }
echo "LEF $t deterministic: $# cells built again give the same $(wc -c < $out/1/$t.lef) bytes"
