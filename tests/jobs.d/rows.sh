# Case c-01 (issue 19): every cell in stacked rows that share both rails, as a placed block has
# them (checks/stack_rows.tcl, built by make: build/<T>/ctx/rows_<mode>.gds), in both decks:
#   aligned  each cell over and under itself (N, FS, N); a cell bound to upright rows (tcl/rows.tcl)
#            in rows 0 and 2 only, fill in the mirrored row between (the dual block's shifter pair)
#   fx       the same, each cell beside its own flip in x
#   mixed    the bound cells against all the others across both rails
#   kit      our cells in upright rows between rows of the kit's logic cells (hd for ds272, hs for
#            ds333), across VGND and VPWR
# Each array is caught failing with a damaged copy of one cell put in (fault_rows), and each kit
# cell left out of the kit array is proven to fail a deck on its own (rows_kit.skip); the helpers
# fault_rows and kit_skip are in tests/lib.sh.
for t in $TEMPLATES; do
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    modes="aligned fx mixed"; [[ " ${KIT_ABUT:-} " == *" $t "* ]] && modes="$modes kit"
    for m in $modes; do
        job "$t.rows_$m.drc_magic"   checks/drc_magic.sh   build/$t/ctx/rows_$m.gds ${p}rows_$m $L/$t.rows_$m.drc_magic.txt
        job "$t.rows_$m.drc_klayout" checks/drc_klayout.sh build/$t/ctx/rows_$m.gds ${p}rows_$m $PWD/$L/$t.rows_$m.drc_klayout.lyrdb
    done
    # the n device row at 0.10 um from VGND: difftap.3 with its mirror (aligned, fx)
    for m in aligned fx; do
        for d in magic klayout; do job "$t.rows_$m.fault.ndev_low.drc_$d" fault_rows $t $m inv_1 ndev_low $d; done
    done
    # a bound cell's island past the VGND edge (Magic), its psdm across that edge (KLayout: psdm.1/.2 against our taps)
    job "$t.rows_mixed.fault.island_edge.drc_magic"   fault_rows $t mixed ls_conv_lh_1 desc_island_edge magic
    # (the cell whose island faces one of our taps across VGND in that template's mixed array:
    # ds272 ls_conv_lh_1, psdm.1; ds333 ls_dcl_lh_1; with dfxtp_1 at 24 sites ds272's ls_dcl_lh_1 no longer does)
    pa=ls_dcl_lh_1; [ $t = ds272 ] && pa=ls_conv_lh_1
    job "$t.rows_mixed.fault.psdm_across.drc_klayout" fault_rows $t mixed $pa desc_psdm_across klayout
    if [[ " $modes " == *" kit "* ]]; then
        # the island back at 0.135 um: diff/tap.9 against the kit's ndiff (Magic); KLayout: the lvt
        # island's lvtn against hs's lvtn (ds333), the hvtp band short of hd's at VPWR (ds272)
        job "$t.rows_kit.fault.island_low.drc_magic" fault_rows $t kit ls_conv_lh_1 desc_island_low magic
        if tclsh tcl/query.tcl templates/$t.tcl vt pfet band > /dev/null 2>&1; then
            job "$t.rows_kit.fault.hvtp_short.drc_klayout" fault_rows $t kit inv_1 hvtp_short klayout
        else
            job "$t.rows_kit.fault.island_low.drc_klayout" fault_rows $t kit ls_conv_lvt_lh_1 desc_island_low klayout
        fi
    fi
done
for e in ${ROWS_SKIP:-}; do job "${e%%:*}.rows_kit.skip.${e#*:}" kit_skip ${e%%:*} ${e#*:}; done
# Case c-01 exactly as given: every cell, bound ones included, in rows N, FS, N between two taps
# (checks/case_c01.sh: one GDS per template, each arrangement checked on its own), in both
# decks. A cell that fails is a listed miss (a MISS line, counted before the final count) only
# as reports/unmet.md lists it, with its count; the job fails on any other failing cell, on a
# listed cell that is clean or counted otherwise, and on the list gone while cells fail. The
# fault jobs judge this run's counts (RUN_REF) against damaged copies of reports/unmet.md
# (tests/cases/c01_unmet_fault.sh), and put a damaged inv_1 into the arrangement (caught unlisted).
for t in $TEMPLATES; do
    for d in magic klayout; do
        job "$t.rows_c01.drc_$d" RUN_REF=$J listed_misses checks/case_c01.sh $t $d build/tests/c01/$t
        job "$t.rows_c01.fault.ndev_low.drc_$d" fault_c01 $t inv_1 ndev_low $d
    done
done
t0=${TEMPLATES%% *}
for k in listed_clean unlisted stale row_gone no_command; do
    job "$t0.rows_c01.fault.$k.drc_magic" RUN_REF=$J tests/cases/c01_unmet_fault.sh $t0 magic $k
done
