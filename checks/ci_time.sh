#!/usr/bin/env bash
# How long `.ci/run` takes on a fresh clone: the committed tree (HEAD) cloned into
# build/ci_time/tree, the shared folder beside it, `bash .ci/run` timed there; writes
# reports/ci_time.md (the README's CI figures) from the run's own lines ("make check: build N s
# ..., tests M s", the runner's stage table). Takes as long as CI does: run it on an idle machine.
#   checks/ci_time.sh [OUT.md]
#   checks/ci_time.sh --report DIR [OUT.md]   the report only, from a run made so earlier: DIR
#                     holds ci.log (its output), wall (seconds), rc (its exit status), commit
set -u
cd "$(dirname "$0")/.."
root=$PWD
if [ "${1:-}" = --report ]; then
    d=$2 out=${3:-reports/ci_time.md}
    for f in ci.log wall rc commit; do [ -s "$d/$f" ] || { echo "CI_TIME: FAIL (no $d/$f)"; exit 1; }; done
else
    out=${1:-reports/ci_time.md} d=build/ci_time
    rm -rf "$d"; mkdir -p "$d"
    git clone -q "$root" "$d/tree" || { echo "CI_TIME: FAIL (clone)"; exit 1; }
    # The shared folder (../shared from the repository) beside the clone, as beside this tree.
    [ -d ../shared ] && ln -s "$(realpath ../shared)" "$d/shared"
    git -C "$d/tree" rev-parse --short HEAD > "$d/commit"
    s=$(date +%s)
    ( cd "$d/tree" && CI=true bash .ci/run ) > "$d/ci.log" 2>&1
    echo $? > "$d/rc"; echo $(( $(date +%s) - s )) > "$d/wall"
fi
commit=$(cat "$d/commit") rc=$(cat "$d/rc") wall=$(cat "$d/wall")
line=$(grep -m1 '^make check: build ' "$d/ci.log")
[ -n "$line" ] || { echo "CI_TIME: FAIL (no 'make check: build' line, exit $rc, see $d/ci.log)"; exit 1; }
read -r build tests < <(sed -n 's/^make check: build \([0-9]*\) s .*tests \([0-9]*\) s.*/\1 \2/p' <<< "$line")
count=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$d/ci.log" | tail -n 1)
{
    echo "# CI time"
    echo
    echo "\`bash .ci/run\` on a fresh clone of $commit, $(nproc) cores, $(date -u +%Y-%m-%d -r "$d/ci.log"): measured by"
    echo "\`checks/ci_time.sh\` (the run's own log: $d/ci.log)."
    echo
    echo "| part | seconds | minutes |"
    echo "|---|---|---|"
    echo "| build (make, from an empty tree, to the last view) | $build | $(( (build + 30) / 60 )) |"
    echo "| tests (tests/run.sh) | $tests | $(( (tests + 30) / 60 )) |"
    echo "| \`.ci/run\` end to end | $wall | $(( (wall + 30) / 60 )) |"
    echo
    echo "Exit status $rc; the count: \`$count\`."
    grep -q '^FAIL ' "$d/ci.log" && { echo; echo "Failed jobs:"; echo; grep '^FAIL ' "$d/ci.log" | awk '{ print "- `" $2 "`" }'; }
    echo
    echo "CPU seconds per kind of test job (checks/stage_times.sh on the run's results):"
    echo
    echo '```'
    sed -n '/^stage .*jobs .*cpu/,/^all /p' "$d/ci.log"
    echo '```'
} > "$out.tmp" && mv "$out.tmp" "$out"
cat "$out"
[ $rc -eq 0 ] && [ $wall -le 3600 ] && echo "CI_TIME: PASS ($wall s)" || { echo "CI_TIME: FAIL (exit $rc, $wall s)"; exit 1; }
