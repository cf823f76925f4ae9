#!/usr/bin/env bash
# KLayout sign-off DRC of one cell with the kit deck (sky130A_mr.drc).
# Usage: checks/drc_klayout.sh GDS TOPCELL REPORT_LYRDB
# Prints "DRC klayout TOPCELL: N errors"; exits 0 only if the report exists,
# parses, names TOPCELL and has no <item>.
set -u
[ $# -eq 3 ] || { echo "usage: $0 GDS TOPCELL REPORT_LYRDB" >&2; exit 2; }
gds=$(realpath -m "$1"); top=$2
# The deck writes a relative report= next to the input GDS: always pass absolute.
rep=$(realpath -m "$3")
: "${PDK_ROOT:=/opt/pdk}"
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
fail() { echo "DRC klayout $top: FAIL ($*)"; exit 1; }
[ -s "$gds" ] || fail "no GDS $gds"
mkdir -p "$(dirname "$rep")"; rm -f "$rep"   # never judge a stale report
# Without feol/beol/offgrid the deck checks nothing and reports 0 on anything.
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rep" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 > "$rep.log" 2>&1 < /dev/null
rc=$?
[ $rc -eq 0 ] || fail "klayout exit $rc, see $rep.log"
# Proof the rule groups were really switched on (the deck logs each section).
for s in 'FEOL section' 'BEOL section' 'OFFGRID-ANGLES section'; do
    grep -q "^$s" "$rep.log" || fail "deck did not run '$s', see $rep.log"
done
python3 - "$rep" "$top" <<'PY' || exit 1
import sys, collections, xml.etree.ElementTree as ET
rep, top = sys.argv[1:]
def fail(m): print("DRC klayout %s: FAIL (%s)" % (top, m)); sys.exit(1)
try:
    root = ET.parse(rep).getroot()
except Exception as e:
    fail("unparseable report %s: %s" % (rep, e))
if root.tag != "report-database" or root.find("items") is None:
    fail("not a KLayout report database: " + rep)
if (root.findtext("top-cell") or "") != top:
    fail("report is for cell %r" % root.findtext("top-cell"))
ncat = len(root.findall("categories/category"))
if ncat == 0:
    fail("report defines no rule categories")
items = root.findall("items/item")
cats = collections.Counter((i.findtext("category") or "?").strip("'") for i in items)
print("DRC klayout %s: %d errors" % (top, len(items)))
for c, n in sorted(cats.items()):
    print("  rule: %d x %s" % (n, c))
sys.exit(1 if items else 0)
PY
