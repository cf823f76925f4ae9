# The stacking rule of well-island cells (checks/island_stacking.tcl, also run by the block flow):
# placements written at test time (tests/cases/island_stacking.sh, into build/) must pass when
# aligned and be caught when shifted by a site or flipped in x.
S="checks/island_stacking.tcl"; D=build/tests/stacking
job "stacking.aligned" "tests/cases/island_stacking.sh aligned $D/aligned.def && tclsh $S $D/aligned.def templates/ds272.tcl cells/*/layout.tcl"
for f in misaligned_shift misaligned_flip; do
    job "stacking.fault.$f" "tests/cases/island_stacking.sh $f $D/$f.def && expect_caught '$f' 'STACKING: FAIL' tclsh $S $D/$f.def templates/ds272.tcl cells/*/layout.tcl"
done
