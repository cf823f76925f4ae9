#!/usr/bin/env bash
# The LEF view is deterministic: every cell is built twice from source (tcl/retarget.tcl into
# build/lef/det/T/{1,2}/) and views/lef/make_lef.tcl run on each; the two LEFs must be
# byte-equal. Usage: tests/cases/lef_determinism.sh TEMPLATE CELL...
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
t=$1; shift
out=build/lef/det/$t; rm -rf "$out"; mkdir -p "$out"
for run in 1 2; do
    for c in "$@"; do
        DS_TEMPLATE=templates/$t.tcl DS_CELL=cells/$c/layout.tcl DS_OUT=$out/$run/cells \
            $MAGIC tcl/retarget.tcl > "$out/$run.$c.log" 2>&1 < /dev/null \
            || { echo "ERROR: $c not built (run $run)"; cat "$out/$run.$c.log"; exit 2; }
    done
    tclsh views/lef/make_lef.tcl templates/$t.tcl $out/$run/cells $out/$run/$t.lef "$@" || exit 2
done
[ -s $out/1/$t.lef ] || { echo "ERROR: empty LEF"; exit 2; }
# The comparison is checks/lef_compare.sh, the one shown to catch a changed byte.
checks/lef_compare.sh $out/1/$t.lef $out/2/$t.lef || { echo "FAIL: LEF $t differs between two builds"; exit 1; }
echo "LEF $t deterministic: two builds of $# cells give the same $(wc -c < $out/1/$t.lef) bytes"
