#!/usr/bin/env bash
# Write reports/faults.md from the results of the last `make check` (build/tests/results.txt):
# every fault job (".fault." in its name) with template, cell, damage, the check that caught it,
# caught yes/no and time, then the self-tests ("selftest." jobs).
# Usage: checks/faults_report.sh [RESULTS] [OUT]   (defaults build/tests/results.txt reports/faults.md)
# Template and cell are read from the job script (build/tests/jobs/NAME.sh: fault_* T CELL ..., or
# the words of the command that name a template or cell), as the job name does not always hold them;
# "(all)" marks a fault of no single cell (a whole LEF).
set -eu
cd "$(dirname "$0")/.."
res=${1:-build/tests/results.txt}; out=${2:-reports/faults.md}
jobs=$(dirname "$res")/jobs
[ -s "$res" ] || { echo "faults_report: $res missing or empty (run make check)" >&2; exit 1; }
nf=$(awk '$2 ~ /\.fault\./' "$res" | wc -l)
[ "$nf" -gt 0 ] || { echo "faults_report: no fault job in $res" >&2; exit 1; }

tmp=$(mktemp "$out.XXXXXX"); trap 'rm -f "$tmp"' EXIT
{
echo "# Faults caught"
echo
echo "Each fault is a damaged copy made at test time from the clean source; it counts as caught"
echo "only when the named check fails on it with its own failure line (tests/lib.sh: expect_caught)."
echo "Produced by \`make reports/faults.md\` (checks/faults_report.sh) from $res,"
echo "the results of \`make check\` of $(date -u -r "$res" '+%Y-%m-%d %H:%M UTC') ($(grep -c '^PASS' "$res") passed, $(grep -c '^FAIL' "$res") failed)."
echo
echo "| template | cell | fault | check | caught | time (s) | last line of the job log |"
echo "|---|---|---|---|---|---|---|"
caught=0
while read -r r name secs _ _ _ rest; do   # PASS NAME WALL s CPU cpu LAST-LINE
    # NAME = GROUP.fault.FAULT[.CHECK]; GROUP is a template or a group of jobs (vs_kit). FAULT may
    # hold a factor (nand2_1_w_x1.015): CHECK is the last part, if it starts with a letter.
    g=${name%%.fault.*}; f=${name#*.fault.}; chk=${f##*.}
    if [ "$chk" != "$f" ] && [[ $chk == [a-z]* ]]; then f=${f%.*}; else chk=; fi
    cmd=$(tail -n 1 "$jobs/$name.sh" 2>/dev/null || true)
    [ -n "$cmd" ] || { echo "faults_report: no job script $jobs/$name.sh" >&2; exit 1; }
    read -ra w <<< "$cmd"
    t=; cell=
    if [[ ${w[0]} == fault_* ]]; then t=${w[1]}; cell=${w[2]}   # tests/lib.sh: fault_* TEMPLATE CELL ...
    else  # other jobs: the template and cell named as words of the command
        for x in "${w[@]}"; do
            [ -f "templates/$x.tcl" ] && t=$x; [ -f "cells/$x/manifest.tcl" ] && cell=$x
        done
    fi
    [ -f "templates/$g.tcl" ] && t=$g
    [ -n "$chk" ] || { [ -f "templates/$g.tcl" ] && chk=$(basename "${w[0]}") || chk=$g; }
    if [ "$r" = PASS ] && [[ $rest == caught:* ]]; then c=yes; caught=$((caught + 1)); else c=no; fi
    echo "| ${t:--} | ${cell:-(all)} | $f | $chk | $c | $secs | ${rest//|/\\|} |"
done < <(awk '$2 ~ /\.fault\./' "$res")
echo
echo "$caught of $nf faults caught."
echo
echo "## The release's required faults and the jobs that catch them"
echo
echo "| # | fault | jobs | caught by all |"
echo "|---|---|---|---|"
# number | description | job-name pattern (grep -E on the results' job names)
while IFS='|' read -r n what pat; do
    js=$(awk -v p="$pat" '$2 ~ p { print $2 }' "$res")
    [ -n "$js" ] || { echo "| $n | $what | (no job) | no |"; continue; }
    ok=yes
    for j in $js; do grep -E "^PASS $j " "$res" | grep -q 'caught:' || ok=no; done
    echo "| $n | $what | $(echo $js | sed 's/ /, /g') | $ok |"
done <<'MAP'
1|spacing cut below its rule (li1), both DRC decks|^ds[0-9]+\.fault\.li_spacing\.
2|the only contact of a node removed (gate contact; tap's ntap; tie contacts)|^ds[0-9]+\.fault\.(no_gate_contact|no_ntap|no_tie_contact)\.
3|inner node cut (buf_1 strap) or inputs swapped (schematic), LVS and simulation|^ds[0-9]+\.fault\.(cut_strap|swapped_schematic)\.
4|LEF pin moved off its shape|^ds[0-9]+\.fault\.lef_pin_moved
5|Liberty delay halved, re-simulation check|^liberty\.fault\.halved_delay
6|IN and INB swapped on ls_conv_lh_1, LVS and simulation|^ds[0-9]+\.fault\.swap_in_inb
7|li1 pin shifted off-track in a 3.33 um cell, pin access|^ds333\.fault\.pin_off_track
8|pass-transistor node of ls_vbuf_lh_1 cut (issue 12 item 7), LVS and simulation|^ds[0-9]+\.fault\.cut_pass\.
9|one device's W or L just past netgen's 1 % in the schematic, LVS|^ds[0-9]+\.fault\.[a-z0-9_]+_[wl]_x[0-9.]+\.lvs
10|two ports swapped in the schematic's .subckt line alone, LVS|^ds[0-9]+\.fault\.[a-z0-9_]+_ports_.*_swapped\.lvs
MAP
echo
echo "## Damages just inside a limit (each must pass; its twin just past is a fault above)"
echo
echo "| job | passes | time (s) | last line of the job log |"
echo "|---|---|---|---|"
awk '$2 ~ /\.inside\./ { r = ($1 == "PASS" ? "yes" : "no"); n = $2; s = $3; $1 = $2 = $3 = $4 = $5 = $6 = ""; sub(/^ +/, "");
     gsub(/\|/, "\\|"); printf "| %s | %s | %s | %s |\n", n, r, s, $0 }' "$res"
echo
echo "## Self-tests of the checks (on kit cells and planted copies)"
echo
echo "| self-test | result | time (s) | last line of the job log |"
echo "|---|---|---|---|"
awk '$2 ~ /^selftest\./ { r = $1; n = $2; s = $3; $1 = $2 = $3 = $4 = $5 = $6 = ""; sub(/^ +/, "");
     gsub(/\|/, "\\|"); printf "| %s | %s | %s | %s |\n", substr(n, 10), r, s, $0 }' "$res"
} > "$tmp"
mv "$tmp" "$out"; trap - EXIT
echo "faults_report: $out: $caught of $nf faults caught"
