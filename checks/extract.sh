#!/usr/bin/env bash
# Magic extraction of TOPCELL from GDS into OUTDIR:
#   OUTDIR/TOPCELL.spice      LVS netlist (ext2spice lvs, no parasitics)
#   OUTDIR/TOPCELL_pex.spice  C-only parasitic netlist (cthresh 0, rthresh 0)
# Usage: checks/extract.sh GDS TOPCELL OUTDIR
set -u
[ $# -eq 3 ] || { echo "usage: $0 GDS TOPCELL OUTDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
gds=$(realpath -m "$1"); top=$2; out=$(realpath -m "$3")
: "${PDK_ROOT:=/opt/pdk}"
fail() { echo "EXTRACT $top: FAIL ($*)"; exit 1; }
[ -s "$gds" ] || fail "no GDS $gds"
mkdir -p "$out"
rm -f "$out/$top.spice" "$out/${top}_pex.spice"   # never pass on stale netlists
# Fresh scratch dir each run: Magic's load re-opens old .mag/.ext files in cwd.
work=$out/magic_work.$top; rm -rf "$work"; mkdir -p "$work"
( cd "$work" && DS_GDS=$gds DS_TOP=$top DS_OUT=$out \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/extract.tcl" ) > "$out/$top.extract.log" 2>&1 < /dev/null
for f in "$out/$top.spice" "$out/${top}_pex.spice"; do
    # The .subckt line must exist and carry ports (a cell without pins is useless for LVS).
    grep -Eq "^\.subckt $top( |$)" "$f" 2>/dev/null || fail "no .subckt $top in $f, see $out/$top.extract.log"
    grep -Eq "^\.subckt $top +[^ ]" "$f" || fail ".subckt $top has no ports in $f"
done
ports=$(sed -n "s/^\.subckt $top //p" "$out/$top.spice" | head -n1)
pex_ports=$(sed -n "s/^\.subckt $top //p" "$out/${top}_pex.spice" | head -n1)
[ "$ports" = "$pex_ports" ] || fail "port order differs: lvs '$ports' pex '$pex_ports'"
ncap=$(grep -Ec '^C' "$out/${top}_pex.spice")
(( ncap > 0 )) || fail "pex netlist has no capacitors"
echo "EXTRACT $top: ok ports: $ports; pex caps: $ncap"
