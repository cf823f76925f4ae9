#!/usr/bin/env bash
# netgen LVS of one cell with the kit setup.
# Usage: checks/lvs.sh LAYOUT_SPICE LAYOUT_SUBCKT SCHEM_SPICE SCHEM_SUBCKT REPORT
# Prints "LVS SUBCKT: match" or "LVS SUBCKT: FAIL (reason)"; exits 0 only on a
# unique match of the top cell with no property, pin or net mismatch.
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
[ "$final" = "Final result: Circuits match uniquely." ] || fail "${final:-no final result}, see $rep"
# A width/length mismatch still says "Circuits match uniquely": reject it here,
# together with any pin/net mismatch marker anywhere in the report.
bad=$(grep -m1 -E 'Property errors were found|property errors|port errors|\*\*Mismatch\*\*|do not match|failed pin matching|\(no pin|no matching pin' "$rep")
[ -z "$bad" ] || fail "$(echo "$bad" | sed 's/  */ /g'), see $rep"
echo "LVS $lsub: match"
