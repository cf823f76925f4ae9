#!/usr/bin/env bash
# Magic drc(full) sign-off of one cell, or of several cells of one GDS each on its own (one
# Magic session; case c-01's arrangements, checks/case_c01.sh).
# Usage: checks/drc_magic.sh GDS TOPCELL REPORT_TXT [TOPCELL REPORT_TXT ...]
# Prints "DRC magic TOPCELL: N errors" (and its rules) per cell; exits 0 only if every check
# ran and every N==0.
set -u
[ $# -ge 3 ] && [ $(( ($# - 1) % 2 )) -eq 0 ] || { echo "usage: $0 GDS TOPCELL REPORT_TXT [TOPCELL REPORT_TXT ...]" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
gds=$(realpath -m "$1"); shift
tops=() reps=()
while [ $# -gt 0 ]; do tops+=("$1"); reps+=("$(realpath -m "$2")"); shift 2; done
: "${PDK_ROOT:=/opt/pdk}"
fail() { echo "DRC magic $top: FAIL ($*)"; bad=1; }
if [ ! -s "$gds" ]; then for top in "${tops[@]}"; do fail "no GDS $gds"; done; exit 1; fi
mkdir -p "$root/build/tmp"
for rep in "${reps[@]}"; do mkdir -p "$(dirname "$rep")"; rm -f "$rep"; done   # never judge a stale report
log=${reps[0]}.log
# Fresh scratch dir: Magic's load would re-open old .mag files lying in cwd.
work=$(mktemp -d "$root/build/tmp/drc_magic.XXXXXX"); trap 'rm -rf "$work"' EXIT
( cd "$work" && DS_GDS=$gds DS_TOP="${tops[*]}" DS_REPORT="${reps[*]}" \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$here/drc_magic.tcl" ) > "$log" 2>&1 < /dev/null
bad=0
for i in "${!tops[@]}"; do
    top=${tops[$i]} rep=${reps[$i]}
    [ -s "$rep" ] || { fail "no report, see $log"; continue; }
    [ "$(tail -n1 "$rep")" = end ] || { fail "report truncated, see $log"; continue; }
    grep -qx 'style drc(full)' "$rep" || { fail "DRC style is not drc(full)"; continue; }
    # A cell missing from the GDS loads as an empty cell and "passes" (bbox 0 0 1 1):
    # require that the GDS defined it and that it has a real area.
    grep -qx 'exists 1' "$rep" || { fail "cell $top not in $gds"; continue; }
    read -r _ x1 y1 x2 y2 < <(grep '^bbox ' "$rep")
    [[ "${x2:-}" =~ ^-?[0-9]+$ ]] && (( x2 - x1 > 1 && y2 - y1 > 1 )) || { fail "empty/unknown cell (bbox ${x1:-?} ${y1:-?} ${x2:-?} ${y2:-?})"; continue; }
    n=$(sed -n 's/^total \([0-9][0-9]*\)$/\1/p' "$rep"); t=$(sed -n 's/^tiles \([0-9][0-9]*\)$/\1/p' "$rep")
    [ -n "$n" ] && [ -n "$t" ] || { fail "unparseable report $rep"; continue; }
    # The two counters must agree on zero; either one nonzero is a failure.
    (( n == 0 && t > 0 )) && n=$t
    echo "DRC magic $top: $n errors"
    grep '^rule: ' "$rep" | sed 's/^/  /'
    (( n == 0 )) || bad=1
done
exit $bad
