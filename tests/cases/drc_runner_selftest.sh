#!/usr/bin/env bash
# Self-test of checks/drc_magic.sh and checks/drc_klayout.sh on kit cells read
# at run time: a clean wrapper (tap | inv_1 | tap) must pass, a damaged copy
# (li1 of input A moved to 0.12 um from output li1, li.3 = 0.17) must fail with
# li.3 reported, and an unknown top cell must fail. Exits non-zero on any FAIL.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
out=$root/build/selftest/drc; rm -rf "$out"; mkdir -p "$out"
bad=0
for m in wrap wrap_li; do
    klayout -b -r "$root/tests/cases/drc_lvs_mkgds.py" -rd kit="$kit" -rd out="$out/$m.gds" -rd mode=$m \
        > "$out/$m.mkgds.log" 2>&1 && [ -s "$out/$m.gds" ] || { echo "FAIL: cannot build $m.gds"; exit 1; }
done
# expect NAME WANT(pass|fail) MUSTSHOW CMD...: run a runner, time it, compare.
expect() {
    local name=$1 want=$2 show=$3; shift 3
    local t0 t1 rc o; t0=$(date +%s.%N); o=$("$@" 2>&1); rc=$?; t1=$(date +%s.%N)
    local dt; dt=$(awk "BEGIN{print $t1 - $t0}")
    echo "$o" | sed 's/^/    /'
    local got=pass; [ $rc -eq 0 ] || got=fail
    if [ "$got" = "$want" ] && { [ -z "$show" ] || echo "$o" | grep -q -- "$show"; }; then
        printf 'PASS: %s (%s as expected, %.2f s)\n' "$name" "$got" "$dt"
    else
        printf 'FAIL: %s (wanted %s%s, got %s rc=%d)\n' "$name" "$want" "${show:+ with $show}" "$got" $rc; bad=1
    fi
}
expect "drc_magic clean wrapper"      pass ": 0 errors" "$root/checks/drc_magic.sh"   "$out/wrap.gds"    WRAP_inv_1 "$out/clean.magic.txt"
expect "drc_magic li1 spacing damage" fail "(li.3)"     "$root/checks/drc_magic.sh"   "$out/wrap_li.gds" WRAP_inv_1 "$out/damaged.magic.txt"
expect "drc_magic unknown top cell"   fail ""           "$root/checks/drc_magic.sh"   "$out/wrap.gds"    NO_SUCH_CELL "$out/nocell.magic.txt"
expect "drc_klayout clean wrapper"    pass ": 0 errors" "$root/checks/drc_klayout.sh" "$out/wrap.gds"    WRAP_inv_1 "$out/clean.lyrdb"
expect "drc_klayout li1 spacing damage" fail "x li.3"   "$root/checks/drc_klayout.sh" "$out/wrap_li.gds" WRAP_inv_1 "$out/damaged.lyrdb"
expect "drc_klayout unknown top cell" fail ""           "$root/checks/drc_klayout.sh" "$out/wrap.gds"    NO_SUCH_CELL "$out/nocell.lyrdb"
[ $bad -eq 0 ] && echo "drc_runner_selftest: PASS" || echo "drc_runner_selftest: FAIL"
exit $bad
