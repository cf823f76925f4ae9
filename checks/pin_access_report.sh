#!/usr/bin/env bash
# Write reports/pin_access.md: hit points per signal pin of every cell with signal pins in every template.
# Usage: checks/pin_access_report.sh "TEMPLATES" "LOGIC_CELLS" > reports/pin_access.md
set -eu
cd "$(dirname "$0")/.."
source tests/lib.sh   # q, tracks: the same template look-ups the tests use
echo "# Pin access"
echo
echo "Hit points per signal pin (li1 track crossings holding a whole mcon landing; minimum 2, docs/templates.md)."
echo "Measured by \`make reports/pin_access.md\` (checks/pin_access.py on the built GDS)."
echo
echo "| cell | template | pin | hit points |"
echo "|---|---|---|---|"
for t in $1; do
    p=$(q templates/$t.tcl prefix)
    for c in $2; do
        python3 checks/pin_access.py build/$t/cells/$p$c.gds $p$c $(tracks $t) 2 $(tclsh tests/signal_pins.tcl cells/$c/layout.tcl) \
        | sed -n "s/^PINACCESS $p$c \([^:]*\): \([0-9]*\) hit points.*/| $c | $t | \1 | \2 |/p"
    done
done
