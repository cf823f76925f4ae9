#!/usr/bin/env bash
# The one list of unmet figures (reports/unmet.md): prints its rows, and fails if a row lacks
# any of its four fields (figure, goal, measured, command).
#   checks/unmet_list.sh [reports/unmet.md]
set -u
f=${1:-reports/unmet.md}
[ -s "$f" ] || { echo "UNMET: FAIL (no $f)"; exit 1; }
awk -F'|' '
/^\|/ { n++; if (n <= 2) next
        rows++
        for (i = 2; i <= 5; i++) { v = $i; gsub(/^ +| +$/, "", v); if (v == "") { print "UNMET: FAIL (row " rows " has an empty field " i - 1 ")"; bad = 1 } }
        if (NF != 6) { print "UNMET: FAIL (row " rows " has " NF - 2 " fields, want 4)"; bad = 1 } }
END { if (bad) exit 1; print "UNMET: " rows + 0 " figures not yet met (" FILENAME ")" }' "$f"
