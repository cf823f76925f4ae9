#!/usr/bin/env bash
# The README's first command on a fresh tree: `make -j$(nproc)` with no `make check` before it
# must build every cell in every template with its views (no parallel-build race).
set -u
cd "$(dirname "$0")/../.."
d=build/tests/fresh_build
tests/cases/tree_copy.sh $d || { echo "FRESH: FAIL (copy)"; exit 2; }
if make -C $d -j"$(nproc)" > $d.log 2>&1; then
    n=$(ls $d/build/*/cells/*.gds | wc -l)
    echo "FRESH: make -j$(nproc) built $n cell GDS and $(ls $d/build/views/lef/*.lef $d/build/views/lib/*.lib | wc -l) views"
else
    tail -20 $d.log; echo "FRESH: FAIL (make -j$(nproc), see $d.log)"; exit 1
fi
