#!/usr/bin/env bash
# Magic drc(full) sign-off of one cell.
# Usage: checks/drc_magic.sh GDS TOPCELL REPORT_TXT
# Prints "DRC magic TOPCELL: N errors"; exits 0 only if the check ran and N==0.
set -u
[ $# -eq 3 ] || { echo "usage: $0 GDS TOPCELL REPORT_TXT" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
gds=$(realpath -m "$1"); top=$2; rep=$(realpath -m "$3")
: "${PDK_ROOT:=/opt/pdk}"
fail() { echo "DRC magic $top: FAIL ($*)"; exit 1; }
[ -s "$gds" ] || fail "no GDS $gds"
mkdir -p "$(dirname "$rep")" "$root/build/tmp"
rm -f "$rep"   # never judge a stale report
# Fresh scratch dir: Magic's load would re-open old .mag files lying in cwd.
work=$(mktemp -d "$root/build/tmp/drc_magic.XXXXXX"); trap 'rm -rf "$work"' EXIT
( cd "$work" && DS_GDS=$gds DS_TOP=$top DS_REPORT=$rep \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/drc_magic.tcl" ) > "$rep.log" 2>&1 < /dev/null
[ -s "$rep" ] || fail "no report, see $rep.log"
[ "$(tail -n1 "$rep")" = end ] || fail "report truncated, see $rep.log"
grep -qx 'style drc(full)' "$rep" || fail "DRC style is not drc(full)"
# A cell missing from the GDS loads as an empty cell and "passes" (bbox 0 0 1 1):
# require that the GDS defined it and that it has a real area.
grep -qx 'exists 1' "$rep" || fail "cell $top not in $gds"
read -r _ x1 y1 x2 y2 < <(grep '^bbox ' "$rep")
[[ "${x2:-}" =~ ^-?[0-9]+$ ]] && (( x2 - x1 > 1 && y2 - y1 > 1 )) || fail "empty/unknown cell (bbox ${x1:-?} ${y1:-?} ${x2:-?} ${y2:-?})"
n=$(sed -n 's/^total \([0-9][0-9]*\)$/\1/p' "$rep"); t=$(sed -n 's/^tiles \([0-9][0-9]*\)$/\1/p' "$rep")
[ -n "$n" ] && [ -n "$t" ] || fail "unparseable report $rep"
# The two counters must agree on zero; either one nonzero is a failure.
(( n == 0 && t > 0 )) && n=$t
echo "DRC magic $top: $n errors"
grep '^rule: ' "$rep" | sed 's/^/  /'
(( n == 0 )) || exit 1
