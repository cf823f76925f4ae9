#!/usr/bin/env bash
# Time per stage of the last test run: groups build/tests/results.txt by job kind and prints
# the number of jobs, their summed CPU and wall times and the longest (with its name) per kind.
# Kind: "fault" for any name with ".fault."; the first field when it is no template (selftest,
# schema, vs_kit); else the first field after the template that is no cell name (tclsh tcl/cells.tcl list) nor
# kit_abut: T.CELL.KIND[.ctx] (drc_magic, lvs, sim_tt), T.KIND[.sub] (xor, lef, lef_size).
# Usage: checks/stage_times.sh [RESULTS]
set -eu
cd "$(dirname "$0")/.."
res=${1:-build/tests/results.txt}
names() { for f in "$1"/*.tcl; do basename "$f" .tcl; done | tr '\n' ' '; }
[ -s "$res" ] || { echo "stage_times: $res missing or empty" >&2; exit 1; }
awk -v templates="$(names templates)" -v cells="$(tclsh tcl/cells.tcl list) kit_abut" '
BEGIN { split(templates, a, " "); for (i in a) tpl[a[i]] = 1; split(cells, a, " "); for (i in a) cel[a[i]] = 1 }
$1 != "PASS" && $1 != "FAIL" { next }
$4 != "s" || $3 !~ /^[0-9.]+$/ || $6 != "cpu" || $5 !~ /^[0-9.]+$/ { print "stage_times: unparsed line: " $0 > "/dev/stderr"; bad = 1; next }
{
    n = split($2, f, ".")
    if ($2 ~ /\.fault\./) k = "fault"
    else if (!(f[1] in tpl)) k = f[1]
    else { k = ""; for (i = 2; i <= n && k == ""; i++) if (!(f[i] in cel)) k = f[i] }
    if (k == "") k = "other"
    cnt[k]++; sum[k] += $3; tot += $3; cpu[k] += $5; tcpu += $5; jobs++
    if (!(k in max) || $3 > max[k]) { max[k] = $3; slow[k] = $2 }
}
END {
    if (jobs == 0) { print "stage_times: no job lines" > "/dev/stderr"; exit 1 }
    printf "%-14s %5s %9s %9s %8s  %s\n", "stage", "jobs", "cpu (s)", "wall (s)", "max (s)", "slowest job"
    for (k in cnt) printf "%-14s %5d %9.1f %9.1f %8.1f  %s\n", k, cnt[k], cpu[k], sum[k], max[k], slow[k] | "sort -k3,3nr"
    close("sort -k3,3nr")
    printf "%-14s %5d %9.1f %9.1f  (summed over jobs; they run in parallel)\n", "all", jobs, tcpu, tot
    exit bad
}' "$res"
