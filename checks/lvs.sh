#!/usr/bin/env bash
# netgen LVS of one cell with the kit setup.
# Usage: checks/lvs.sh LAYOUT_SPICE LAYOUT_SUBCKT SCHEM_SPICE SCHEM_SUBCKT REPORT
# Prints "LVS SUBCKT: match" or "LVS SUBCKT: FAIL (reason)"; exits 0 only on a
# unique match of the top cell with no property, pin or net mismatch, and with the schematic's
# .subckt ports in the layout netlist's order (below; DS_LVS_PORT_ORDER=names: by name only).
set -u
[ $# -eq 5 ] || { echo "usage: $0 LAYOUT_SPICE LAYOUT_SUBCKT SCHEM_SPICE SCHEM_SUBCKT REPORT" >&2; exit 2; }
lay=$(realpath -m "$1"); lsub=$2; sch=$(realpath -m "$3"); ssub=$4; rep=$(realpath -m "$5")
: "${PDK_ROOT:=/opt/pdk}"
fail() { echo "LVS $lsub: FAIL ($*)"; exit 1; }
[ -s "$lay" ] || fail "no layout netlist $lay"
[ -s "$sch" ] || fail "no schematic netlist $sch"
mkdir -p "$(dirname "$rep")"; rm -f "$rep"   # never judge a stale report
# netgen exits 0 whatever the result: everything below is judged from the report.
netgen -batch lvs "$lay $lsub" "$sch $ssub" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$rep" > "$rep.log" 2>&1 < /dev/null
[ -s "$rep" ] || fail "no report, see $rep.log"
# The top cell must have been compared (guards against a wrong/missing subckt name).
grep -qF "Device classes $lsub and $ssub are equivalent." "$rep" \
    || fail "top cells $lsub/$ssub not matched, see $rep"
# Final result must be a unique match. "Netlists match uniquely with port errors"
# can appear above a failing final result, so read only the Final result line.
final=$(grep '^Final result:' "$rep" | tail -n1)
# (A property error can leave symmetric devices paired wrongly, and then the pins: say it too.)
prop=$(grep -qi 'property errors' "$rep" && echo '; with property errors')
[ "$final" = "Final result: Circuits match uniquely." ] || fail "${final:-no final result}$prop, see $rep"
# A width/length mismatch still says "Circuits match uniquely": reject it here,
# together with any pin/net mismatch marker anywhere in the report.
bad=$(grep -m1 -E 'Property errors were found|property errors|port errors|\*\*Mismatch\*\*|do not match|failed pin matching|\(no pin|no matching pin' "$rep")
[ -z "$bad" ] || fail "$(echo "$bad" | sed 's/  */ /g'), see $rep"
# Port order: netgen pairs the top cell's ports by name, so a schematic whose .subckt line has
# two ports swapped still "matches", while anything that instantiates the cell by position (a
# SPICE netlist of a block) would wire it wrong. The schematic must list its ports in the layout
# netlist's order: our extraction numbers them in the cell's canonical order (its layout.tcl
# pins; checks/port_order.tcl proves it for every cell and view). DS_LVS_PORT_ORDER=names pairs
# them by name only, for a layout whose GDS carries no port order (the kit's cells, self-test).
subckt_ports() {  # FILE SUBCKT: its ports in order ('+' continuation lines joined)
    awk -v s="$2" 'in_s && /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) { if ($i ~ /=/) exit; o = o " " $i }; next }
        in_s { exit }
        tolower($1) == ".subckt" && tolower($2) == tolower(s) { in_s = 1; for (i = 3; i <= NF; i++) { if ($i ~ /=/) exit; o = o " " $i } }
        END { print substr(o, 2) }' "$1"
}
if [ "${DS_LVS_PORT_ORDER:-order}" != names ]; then
    lp=$(subckt_ports "$lay" "$lsub"); sp=$(subckt_ports "$sch" "$ssub")
    [ -n "$lp" ] || fail "no ports on .subckt $lsub in $lay"
    [ "$lp" = "$sp" ] || fail "port order: schematic '$sp', layout '$lp' (netgen pairs ports by name only)"
fi
echo "LVS $lsub: match"
