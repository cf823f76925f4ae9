#!/usr/bin/env bash
# netgen LVS of a routed block: the flat netlist Magic extracts from the block's GDS against
# the routed Verilog netlist, whose cells are our hand-written schematics (cells/<cell>/schematic.spice
# with the template's devices, tcl/schematic.tcl; renamed to PREFIX<cell>).
# Usage: checks/lvs_block.sh GDS TOP VERILOG PREFIX OUTDIR
# Prints "LVS block TOP: match (N devices)" or "LVS block TOP: FAIL (reason)"; exits 0 only on a
# unique match with no property, pin or net mismatch and the same nonzero device count.
set -u
[ $# -eq 5 ] || { echo "usage: $0 GDS TOP VERILOG PREFIX OUTDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
gds=$(realpath -m "$1"); top=$2; ver=$(realpath -m "$3"); p=$4; out=$(realpath -m "$5")
: "${PDK_ROOT:=/opt/pdk}"
fail() { echo "LVS block $top: FAIL ($*)"; exit 1; }
[ -s "$gds" ] || fail "no GDS $gds"
[ -s "$ver" ] || fail "no Verilog $ver"
mkdir -p "$out"
lay=$out/$top.spice sch=$out/cells.spice rep=$out/lvs.rpt
rm -f "$lay" "$sch" "$rep" "$rep.log"   # never judge stale files
work=$out/magic_work; rm -rf "$work"; mkdir -p "$work"
( cd "$work" && DS_GDS=$gds DS_TOP=$top DS_OUT=$lay \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/extract_block.tcl" ) > "$out/extract.log" 2>&1 < /dev/null
grep -Eq "^\.subckt $top +[^ ]" "$lay" 2>/dev/null || fail "no .subckt $top with ports in $lay, see $out/extract.log"
# Schematic library: each cell the Verilog instantiates, from its hand-written schematic.
cells=$(grep -oE "^ *$p[A-Za-z0-9_]+ " "$ver" | sed "s/^ *$p//; s/ *$//" | sort -u)
[ -n "$cells" ] || fail "no $p cell in $ver"
# The template is the one whose prefix the cells carry; its devices replace the placeholders.
tfile=$(grep -l "prefix *$p " "$root"/templates/*.tcl | head -n1)
[ -n "$tfile" ] || fail "no template with prefix $p"
for c in $cells; do
    [ -s "$root/cells/$c/schematic.spice" ] || fail "no schematic for $c"
    tclsh "$root/tcl/schematic.tcl" "$tfile" "$root/cells/$c/schematic.spice" "$out/sch_$c.spice" || fail "schematic of $c"
    sed -E "s/^(\.subckt +)$c( |$)/\1$p$c\2/I" "$out/sch_$c.spice" >> "$sch"
    grep -Eq "^\.subckt +$p$c " "$sch" || fail "cells/$c/schematic.spice has no .subckt $c"
done
cat > "$out/lvs.tcl" <<TCL
set c1 [readnet spice {$lay}]
set c2 [readnet spice {$sch}]
readnet verilog {$ver} \$c2
lvs "\$c1 $top" "\$c2 $top" {$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl} {$rep}
TCL
# netgen exits 0 whatever the result: everything is judged from the report.
netgen -batch source "$out/lvs.tcl" > "$rep.log" 2>&1 < /dev/null
[ -s "$rep" ] || fail "no report, see $rep.log"
final=$(grep '^Final result:' "$rep" | tail -n1)
[ "$final" = "Final result: Circuits match uniquely." ] || fail "${final:-no final result}, see $rep"
bad=$(grep -m1 -E 'Property errors were found|property errors|port errors|\*\*Mismatch\*\*|do not match|failed pin matching|\(no pin|no matching pin' "$rep")
[ -z "$bad" ] || fail "$(echo "$bad" | sed 's/  */ /g'), see $rep"
# Both sides must hold the same, nonzero number of devices (an empty pair also "matches").
read -r n1 n2 < <(sed -n 's/^Number of devices: *\([0-9]*\) *|Number of devices: *\([0-9]*\).*/\1 \2/p' "$rep" | tail -n1)
[ -n "${n1:-}" ] && [ "$n1" -gt 0 ] && [ "$n1" = "$n2" ] || fail "device counts '${n1:-?}' vs '${n2:-?}', see $rep"
echo "LVS block $top: match ($n1 devices)"
