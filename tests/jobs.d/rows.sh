# Case c-01 (issue 19): every cell in stacked rows that share both rails, as a placed block has
# them (checks/stack_rows.tcl, built by make: build/<T>/ctx/rows_<mode>.gds), in both decks:
#   aligned  each cell over and under itself (N, FS, N); a cell bound to upright rows (tcl/rows.tcl)
#            with its twin across VPWR only
#   fx       the same, each cell beside its own flip in x
#   mixed    the bound cells against all the others across both rails
#   kit      our cells in upright rows between rows of the kit's logic cells (hd for ds272, hs for
#            ds333), across VGND and VPWR
# Each array is caught failing with a damaged copy of one cell put in (fault_rows), and each kit
# cell left out of the kit array is proven to fail a deck on its own (rows_kit.skip).
fault_rows() {  # TEMPLATE MODE CELL FAULT magic|klayout: the array with CELL's damaged copy in
    local t=$1 m=$2 c=$3 f=$4 deck=$5 p; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f rows_$m.$deck) || { echo "$out"; exit 2; }
    local ka=(); [ $m = kit ] && ka=($(kit_of $t) x x)
    DS_CELLS_FIRST=$out/cells DS_ROWS=build/$t/ctx/rows_$m.rows checks/stack_array.sh $t $m $out/rows_$m.gds "${ka[@]}" || exit 2
    local rpt=$out/rows_$m.$deck; [ $deck = klayout ] && rpt=$PWD/$rpt.lyrdb || rpt=$rpt.txt
    expect_caught "$c $f in rows_$m by $deck DRC" "DRC $deck ${p}rows_$m: [1-9][0-9]* errors" \
        checks/drc_$deck.sh $out/rows_$m.gds ${p}rows_$m $rpt
}
kit_of() {  # TEMPLATE -> KITLIB KIT.gds KIT.lef (from KIT_LIBS)
    local e; for e in ${KIT_LIBS:-}; do IFS=: read -r a b c d <<< "$e"; [ "$a" = "$1" ] && echo "$b $c $d"; done
}
kit_skip() {  # TEMPLATE KITCELL: the kit cell between the kit's taps fails a deck on its own
    local t=$1 k=$2 out=build/tests/rows_skip/$1.$2 lib gds lef
    read -r lib gds lef <<< "$(kit_of $t)"
    mkdir -p $out
    $PYTHON checks/place_array.py $out/skip.gds skip_$k $(q templates/$t.tcl height) \
        "${lib}__tapvpwrvgnd_1 ${lib}__$k ${lib}__tapvpwrvgnd_1" --gds $gds --lef $lef || exit 2
    checks/drc_magic.sh $out/skip.gds skip_$k $out/magic.txt; local a=$?
    checks/drc_klayout.sh $out/skip.gds skip_$k $PWD/$out/klayout.lyrdb; local b=$?
    (( a == 1 || b == 1 )) && { echo "$k fails on its own: left out of rows_kit"; return 0; }
    echo "$k is clean on its own: it belongs in rows_kit (ROWS_SKIP_$t)"; return 1
}
for t in $TEMPLATES; do
    p=$(q templates/$t.tcl prefix)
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
    job "$t.rows_mixed.fault.psdm_across.drc_klayout" fault_rows $t mixed ls_dcl_lh_1 desc_psdm_across klayout
    if [[ " $modes " == *" kit "* ]]; then
        # the island back at 0.135 um: diff/tap.9 against the kit's ndiff (Magic); KLayout: the lvt
        # island's lvtn against hs's lvtn (ds333), the hvtp band short of hd's at VPWR (ds272)
        job "$t.rows_kit.fault.island_low.drc_magic" fault_rows $t kit ls_conv_lh_1 desc_island_low magic
        if q templates/$t.tcl vt pfet band > /dev/null 2>&1; then
            job "$t.rows_kit.fault.hvtp_short.drc_klayout" fault_rows $t kit inv_1 hvtp_short klayout
        else
            job "$t.rows_kit.fault.island_low.drc_klayout" fault_rows $t kit ls_conv_lvt_lh_1 desc_island_low klayout
        fi
    fi
done
for e in ${ROWS_SKIP:-}; do job "${e%%:*}.rows_kit.skip.${e#*:}" kit_skip ${e%%:*} ${e#*:}; done
