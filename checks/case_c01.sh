#!/usr/bin/env bash
# Case c-01 exactly as given (../shared/cases/c-01-island-rows): for every cell CELL of the
# template, three rows of `tap CELL tap` (N, FS, N: sharing VPWR, then VGND), checked by one
# deck; each cell's count judged against the listed misses of reports/unmet.md.
#   checks/case_c01.sh TEMPLATE magic|klayout OUTDIR [UNMET.md]
# The arrangements: checks/c01_arrays.py (one GDS, OUTDIR/c01.gds, each arrangement its own cell,
# flattened); the decks: checks/drc_magic.sh (each arrangement on its own, one session) and
# checks/drc_klayout.sh (one run, each error counted to its arrangement). The judge:
# checks/c01_judge.tcl. A cell that fails is a listed miss only if reports/unmet.md lists it
# with its count for this deck (`c-01 T: CELL M/K, ...` in the row of case c-01, whose command
# column names this script); the run fails if a cell fails unlisted or with another count, if
# a listed cell is clean, or if the list is gone while cells fail. Prints one line per cell
# (MISS lines for the listed misses) and "C01 T DECK: PASS|FAIL (...)"; exits 0 only on PASS.
# Env: RUN_REF (a file: the arrays and counts made after it are reused, so that the fault jobs
# judge the clean run's counts; unset: always made anew), DS_C01_CELLS (the cells, default
# every cell), DS_CELLS_FIRST (a folder of damaged cell copies used in place of the built ones).
set -u
[ $# -ge 3 ] || { echo "usage: $0 TEMPLATE magic|klayout OUTDIR [UNMET.md]" >&2; exit 2; }
cd "$(dirname "$0")/.."
t=$1 deck=$2 out=$(realpath -m "$3") unmet=${4:-reports/unmet.md}
case $deck in magic|klayout) ;; *) echo "deck: magic or klayout" >&2; exit 2 ;; esac
q() { tclsh tcl/query.tcl templates/$t.tcl "$@"; }
p=$(q prefix) || exit 2; H=$(q height)
tap=$(tclsh tcl/cells.tcl tap)
cells=${DS_C01_CELLS:-$(tclsh tcl/cells.tcl list | tr '\n' ' ')}
mkdir -p "$out"
fresh() { [ -s "$1" ] && [ -n "${RUN_REF:-}" ] && [ "$1" -nt "$RUN_REF" ] && [ "$(cat "$out/cells")" = "$cells ${DS_CELLS_FIRST:-}" ]; }
# The arrays, once (both decks' jobs share them).
(
    flock 9
    if ! fresh "$out/c01.gds"; then
        rm -f "$out/c01.gds"
        args=()
        for c in $(tr ' ' '\n' <<< "$cells $tap" | sort -u); do
            d=build/$t/cells
            [ -n "${DS_CELLS_FIRST:-}" ] && [ -s "$DS_CELLS_FIRST/$p$c.gds" ] && d=$DS_CELLS_FIRST
            args+=(--gds "$d/$p$c.gds" --lef "$d/$p$c.lef")
        done
        echo "$cells ${DS_CELLS_FIRST:-}" > "$out/cells"
        python3 checks/c01_arrays.py "$out/c01.gds" "$p" "$H" "$tap" $cells "${args[@]}" > "$out/c01.log" 2>&1
    fi
) 9> "$out/gds.lock"
[ -s "$out/c01.gds" ] || { echo "C01 $t $deck: FAIL (arrays not built, see $out/c01.log)"; exit 1; }
# The deck's counts, once per deck.
(
    flock 9
    if ! fresh "$out/$deck.out" || [ "$out/$deck.out" -ot "$out/c01.gds" ]; then
        if [ $deck = magic ]; then
            a=(); for c in $cells; do a+=("${p}c01_$c" "$out/magic/$c.txt"); done
            checks/drc_magic.sh "$out/c01.gds" "${a[@]}" > "$out/magic.tmp" 2>&1
        else
            checks/drc_klayout.sh "$out/c01.gds" "${p}c01" "$out/klayout.lyrdb" $(for c in $cells; do echo "${p}c01_$c"; done) > "$out/klayout.tmp" 2>&1
        fi
        mv "$out/$deck.tmp" "$out/$deck.out"
    fi
) 9> "$out/$deck.lock"
tclsh checks/c01_judge.tcl "$t" "$deck" "$p" "$out/$deck.out" "$unmet" $cells
