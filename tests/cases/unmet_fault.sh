#!/usr/bin/env bash
# A copy of reports/unmet.md with the first row's command blanked must be caught by checks/unmet_list.sh.
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
d=build/faults/unmet; mkdir -p $d
awk -F'|' 'BEGIN { OFS = FS } /^\|/ && ++n == 3 { $5 = " " } { print }' reports/unmet.md > $d/unmet.md
cmp -s reports/unmet.md $d/unmet.md && { echo "ERROR: damage changed nothing"; exit 2; }
expect_caught 'a row without its command' 'UNMET: FAIL \(row 1 has an empty field 4\)' checks/unmet_list.sh $d/unmet.md
