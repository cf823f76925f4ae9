#!/usr/bin/env bash
# Self-test of checks/extract.sh and checks/lvs.sh on kit inv_1, read at run time.
# Clean: kit GDS extraction vs kit spice must match. Must FAIL: schematic with A/Y
# swapped in the devices; layout with the poly contact (licon) on A removed; and
# a pfet width change (netgen still says "Circuits match uniquely" there). The kit's GDS carries
# no port order (Magic extracts VPB VNB VGND VPWR A Y, the kit's SPICE has A VGND VNB VPB VPWR Y),
# so these compare ports by name (DS_LVS_PORT_ORDER=names); the port-order check itself is
# proven on the kit's SPICE with its .subckt line put in the extraction's order (must pass) and
# then with A and Y swapped there alone (must fail).
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
kit_gds=$lib/gds/sky130_fd_sc_hd.gds; kit_sp=$lib/spice/sky130_fd_sc_hd.spice
c=sky130_fd_sc_hd__inv_1
out=$root/build/selftest/lvs; rm -rf "$out"; mkdir -p "$out"
bad=0
expect() {   # expect NAME WANT(pass|fail) CMD...
    local name=$1 want=$2; shift 2
    local t0=$EPOCHREALTIME o rc; o=$("$@" 2>&1); rc=$?
    local dt; dt=$(awk "BEGIN{print $EPOCHREALTIME - $t0}")
    echo "$o" | sed 's/^/    /'
    local got=pass; [ $rc -eq 0 ] || got=fail
    if [ "$got" = "$want" ]; then printf 'PASS: %s (%s as expected, %.2f s)\n' "$name" "$got" "$dt"
    else printf 'FAIL: %s (wanted %s, got %s rc=%d)\n' "$name" "$want" "$got" $rc; bad=1; fi
}
# Damaged copies, made here under build/ only.
one_cell() { awk -v c="$c" '$1==".subckt" && $2==c {p=1} p {print} p && $1==".ends" {exit}' "$kit_sp"; }
swap_AY()  { awk '/^X/ {for (i=2;i<=NF;i++) if ($i=="A") $i="Y"; else if ($i=="Y") $i="A"} 1'; }
one_cell | swap_AY > "$out/swapped.spice"
one_cell | sed 's/w=1e+06u/w=2e+06u/' > "$out/wide_pfet.spice"
cmp -s <(one_cell) "$out/swapped.spice"   && { echo "FAIL: swap damage was a no-op"; exit 1; }
cmp -s <(one_cell) "$out/wide_pfet.spice" && { echo "FAIL: width damage was a no-op"; exit 1; }
klayout -b -r "$root/tests/cases/drc_lvs_mkgds.py" -rd kit="$kit_gds" -rd out="$out/nocontact.gds" \
    -rd mode=nocontact > "$out/nocontact.mkgds.log" 2>&1 || { echo "FAIL: cannot build nocontact.gds"; exit 1; }

export DS_LVS_PORT_ORDER=names
expect "extract clean $c"            pass "$root/checks/extract.sh" "$kit_gds" $c "$out/clean"
expect "extract unknown cell"        fail "$root/checks/extract.sh" "$kit_gds" NO_SUCH_CELL "$out/nocell"
expect "extract contact-removed $c"  pass "$root/checks/extract.sh" "$out/nocontact.gds" $c "$out/nocontact"
expect "lvs clean"                   pass "$root/checks/lvs.sh" "$out/clean/$c.spice" $c "$kit_sp" $c "$out/clean.lvs.rpt"
expect "lvs schematic A/Y swapped"   fail "$root/checks/lvs.sh" "$out/clean/$c.spice" $c "$out/swapped.spice" $c "$out/swapped.lvs.rpt"
expect "lvs layout contact removed"  fail "$root/checks/lvs.sh" "$out/nocontact/$c.spice" $c "$kit_sp" $c "$out/nocontact.lvs.rpt"
expect "lvs pfet width changed"      fail "$root/checks/lvs.sh" "$out/clean/$c.spice" $c "$out/wide_pfet.spice" $c "$out/wide.lvs.rpt"
expect "lvs wrong schematic subckt"  fail "$root/checks/lvs.sh" "$out/clean/$c.spice" $c "$kit_sp" sky130_fd_sc_hd__buf_1 "$out/wrong.lvs.rpt"
unset DS_LVS_PORT_ORDER
order=$(sed -n "s/^\.subckt $c //p" "$out/clean/$c.spice")
one_cell | sed "s/^\.subckt $c .*/.subckt $c $order/" > "$out/in_order.spice"
sed "/^\.subckt/ { s/ A / @ /; s/ Y\( \|\$\)/ A\1/; s/ @ / Y /; }" "$out/in_order.spice" > "$out/ports_swapped.spice"
cmp -s "$out/in_order.spice" "$out/ports_swapped.spice" && { echo "FAIL: port swap was a no-op"; exit 1; }
expect "lvs ports in the layout's order"     pass "$root/checks/lvs.sh" "$out/clean/$c.spice" $c "$out/in_order.spice" $c "$out/in_order.lvs.rpt"
expect "lvs A/Y swapped in the .subckt line" fail "$root/checks/lvs.sh" "$out/clean/$c.spice" $c "$out/ports_swapped.spice" $c "$out/ports_swapped.lvs.rpt"
[ $bad -eq 0 ] && echo "lvs_runner_selftest: PASS" || echo "lvs_runner_selftest: FAIL"
exit $bad
