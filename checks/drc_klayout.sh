#!/usr/bin/env bash
# KLayout sign-off DRC of one cell with the kit deck (sky130A_mr.drc).
# Usage: checks/drc_klayout.sh GDS TOPCELL REPORT_LYRDB [CELL ...]
# Prints "DRC klayout TOPCELL: N errors"; exits 0 only if the report exists,
# parses, names TOPCELL and has no <item>.
# CELL ...: cells placed once each in TOPCELL, apart (case c-01's arrangements, checks/case_c01.sh):
# one run of the deck, and each error counted to the cell it lies in ("DRC klayout CELL: N
# errors" per cell: the report's cell of the error, or for an error reported in TOPCELL the
# CELL whose placed box holds it); an error in none of them fails the run.
set -u
[ $# -ge 3 ] || { echo "usage: $0 GDS TOPCELL REPORT_LYRDB [CELL ...]" >&2; exit 2; }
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
python3 - "$rep" "$top" "$gds" "${@:4}" <<'PY' || exit 1
import sys, re, collections, xml.etree.ElementTree as ET
rep, top, gds = sys.argv[1:4]
each = sys.argv[4:]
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
cat = lambda i: (i.findtext("category") or "?").strip("'")
cats = collections.Counter(cat(i) for i in items)
print("DRC klayout %s: %d errors" % (top, len(items)))
for c, n in sorted(cats.items()):
    print("  rule: %d x %s" % (n, c))
if each:
    import klayout.db as db
    ly = db.Layout(); ly.read(gds)
    t = ly.cell(top)
    if t is None:
        fail("no cell %s in %s" % (top, gds))
    boxes = {}
    for inst in t.each_inst():
        name = ly.cell(inst.cell_index).name
        if name in each:
            if name in boxes:
                fail("%s placed more than once in %s" % (name, top))
            boxes[name] = inst.dbbox()
    missing = [c for c in each if c not in boxes]
    if missing:
        fail("not placed in %s: %s" % (top, " ".join(missing)))
    per = {c: collections.Counter() for c in each}
    for i in items:
        cell = (i.findtext("cell") or "").split(":")[0]
        if cell in per:
            per[cell][cat(i)] += 1
            continue
        pts = [(float(x), float(y)) for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", " ".join(v.text or "" for v in i.iter("value")))]
        inside = [c for c, b in boxes.items() if pts and all(b.left - 1e-6 <= x <= b.right + 1e-6 and b.bottom - 1e-6 <= y <= b.top + 1e-6 for x, y in pts)]
        if cell != top or len(inside) != 1:
            fail("error %s in cell %r at %s lies in none of the cells given" % (cat(i), cell, pts[:2]))
        per[inside[0]][cat(i)] += 1
    for c in each:
        print("DRC klayout %s: %d errors" % (c, sum(per[c].values())))
        for r, n in sorted(per[c].items()):
            print("  rule: %d x %s" % (n, r))
sys.exit(1 if items else 0)
PY
