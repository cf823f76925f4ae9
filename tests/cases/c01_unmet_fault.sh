#!/usr/bin/env bash
# The listed misses of case c-01 kept honest: a copy of reports/unmet.md damaged at test time,
# judged against the counts of this run's clean job (checks/case_c01.sh with RUN_REF: reused),
# must fail the job:
#   tests/cases/c01_unmet_fault.sh TEMPLATE DECK KIND
#   listed_clean  a clean cell (inv_1) added to the `c-01 T:` list
#   unlisted      the list's first cell taken off it (it still fails)
#   stale         the list's first count for DECK one higher than measured
#   row_gone      the row holding the list removed (its cells still fail)
#   no_command    the row's command column without checks/case_c01.sh
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
t=$1 deck=$2 k=$3
d=build/faults/c01/$t.$deck.$k; mkdir -p "$d"
u=$d/unmet.md
grep -q "\`c-01 $t: " reports/unmet.md || { echo "ERROR: reports/unmet.md has no \`c-01 $t:\` list to damage"; exit 2; }
case $k in
    listed_clean) sed "s/\`c-01 $t: /&inv_1 1\/1, /" reports/unmet.md > "$u"; want="inv_1 is clean but listed" ;;
    unlisted)     sed "s/\`c-01 $t: [^,\`]*, */\`c-01 $t: /" reports/unmet.md > "$u"; want="errors .*, not listed" ;;
    stale)        awk -v t="$t" -v deck="$deck" '{
                      i = index($0, "`c-01 " t ": ")
                      if (i) { s = substr($0, i); match(s, /[0-9]+\/[0-9]+/); split(substr(s, RSTART, RLENGTH), mk, "/")
                               n = (deck == "magic") ? (mk[1] + 1) "/" mk[2] : mk[1] "/" (mk[2] + 1)
                               $0 = substr($0, 1, i - 1) substr(s, 1, RSTART - 1) n substr(s, RSTART + RLENGTH) }
                      print }' reports/unmet.md > "$u"; want="listed with [0-9]+: the row's count is stale" ;;
    row_gone)     grep -v "\`c-01 $t: " reports/unmet.md > "$u"; want="not listed \(no .c-01 $t:. list" ;;
    no_command)   awk -v t="$t" 'index($0, "`c-01 " t ": ") { gsub(/checks\/case_c01\.sh/, "checks/case_c0l.sh") } { print }' reports/unmet.md > "$u"
                  want="has no checks/case_c01.sh in its command column" ;;
    *) echo "unknown kind $k" >&2; exit 2 ;;
esac
cmp -s reports/unmet.md "$u" && { echo "ERROR: the damage changed nothing"; exit 2; }
diff reports/unmet.md "$u" | head -c 600; echo
expect_caught "c-01 list damaged ($k) by the $deck judge" "C01 $t $deck: FAIL \(.*$want" \
    checks/case_c01.sh "$t" "$deck" "build/tests/c01/$t" "$u"
