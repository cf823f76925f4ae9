# The row rule of cells bound to upright rows (a well island, hvtp/lvtn pieces at a row edge:
# tcl/rows.tcl; checks/island_stacking.tcl, also run by the block flows on their placed DEFs),
# in both templates, on placements written at test time (tests/cases/island_stacking.sh, into
# build/): two upright rows apart (the flows' shifter pair) and side by side pass; the former
# twin across VPWR (FS), it shifted by a site or flipped in x, case c-01's third row (across
# VGND), one standing N in a mirrored row's place, and the twin written with DEF attributes
# before its placement are caught.
S="checks/island_stacking.tcl"; D=build/tests/stacking
for t in $TEMPLATES; do
    for f in apart side; do
        job "$t.stacking.$f" "tests/cases/island_stacking.sh $t $f $D/$t.$f.def && tclsh $S $D/$t.$f.def templates/$t.tcl cells/*/layout.tcl"
    done
    for f in twin misaligned_shift misaligned_flip vgnd stacked_n attributes; do
        job "$t.stacking.fault.$f" "tests/cases/island_stacking.sh $t $f $D/$t.$f.def && expect_caught '$t $f' 'STACKING: FAIL' tclsh $S $D/$t.$f.def templates/$t.tcl cells/*/layout.tcl"
    done
done
# OpenROAD's own placers honour the LEF: the bound cells, eight of each with inv_1 between, land
# in upright rows only, and the placed DEF passes the rule; with a copy of the LEF whose bound
# cells claim X symmetry, the placer puts some in mirrored rows, across a rail from others: caught.
for t in $TEMPLATES; do
    job "$t.stacking.placer" tests/cases/place_bound.sh $t build/views/lef/$t.lef $D/placer_$t
    job "$t.stacking.fault.placer_xy" "mkdir -p $D && awk '/^MACRO/ { m = 1 } m && /SYMMETRY Y ;/ { sub(/SYMMETRY Y ;/, \"SYMMETRY X Y ;\") } { print }' build/views/lef/$t.lef > $D/$t.xy.lef && ! cmp -s build/views/lef/$t.lef $D/$t.xy.lef && expect_caught '$t bound cells claiming X symmetry, placed by OpenROAD' 'STACKING: FAIL' tests/cases/place_bound.sh $t $D/$t.xy.lef $D/placer_xy_$t"
done
# Case c-04 (../shared/cases/c-04-stacking-source): copies of the routed two-supply block's DEF
# with DEF attributes before a placement (tests/cases/c04_stacking_source.sh): a (the case's
# move: ls_1 FS across VPWR from ls_0) caught, b (a with + SOURCE USER on that line) caught with
# the same faults, c (+ SOURCE USER on every bound component) judging all of them.
for t in $TEMPLATES; do
    for k in a b c; do job "$t.stacking.c04_$k" BLOCK_REF=$J tests/cases/c04_stacking_source.sh $t $k; done
done
