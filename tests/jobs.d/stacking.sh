# The row rule of cells bound to upright rows (a well island, hvtp/lvtn pieces at a row edge:
# tcl/rows.tcl; checks/island_stacking.tcl, also run by the block flow on its placed DEF), in
# both templates, on placements written at test time (tests/cases/island_stacking.sh, into
# build/): the flows' twins and two cells a row apart pass; a twin shifted by a site or flipped
# in x (across VPWR) and case c-01's third row (across VGND) are caught.
S="checks/island_stacking.tcl"; D=build/tests/stacking
for t in $TEMPLATES; do
    for f in aligned apart; do
        job "$t.stacking.$f" "tests/cases/island_stacking.sh $t $f $D/$t.$f.def && tclsh $S $D/$t.$f.def templates/$t.tcl cells/*/layout.tcl"
    done
    for f in misaligned_shift misaligned_flip vgnd; do
        job "$t.stacking.fault.$f" "tests/cases/island_stacking.sh $t $f $D/$t.$f.def && expect_caught '$t $f' 'STACKING: FAIL' tclsh $S $D/$t.$f.def templates/$t.tcl cells/*/layout.tcl"
    done
done
