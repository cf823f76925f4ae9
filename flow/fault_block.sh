#!/usr/bin/env bash
# A damaged copy of the routed block must be caught by one gate:
#   flow/fault_block.sh TEMPLATE FAULT CHECK
# FAULT: shift | cut | no_taps | vddl_off | drop_fill (the routed DEF, flow/damage.py; drop_fill:
#        every instance of the narrowest fill cell removed) | swap, unshift, lo_on_vpwr,
#        drop_master (the routed Verilog; drop_master: every instance of its rarest master removed)
#        | drt_early (the detailed router stopped after its first iteration)
#        | turn_fs (shifter ls_0, bound to upright rows, turned FS where it stands), fs_row (ls_0
#        moved into the mirrored row above, FS as that row), free_fs (ls_0's tap cell, free to
#        stand in any row, turned FS in its upright row) | truncate, count, garble, unplaced (the COMPONENTS
#        section garbled: cut short, its count one off, a placement point without its y, a
#        placement removed: flow/damage.py) | garbled (those four in turn, each must be caught)
# CHECK: drc_magic | drc_klayout | lvs | route | domain_cross (checks/domain_cross.tcl)
#        | block_cells (checks/block_cells.tcl) | orient (checks/orient_lef.tcl) | stacking
#        (checks/island_stacking.tcl) | kit_neighbours (flow/kit_neighbours.tcl)
# DS_DESIGN: the block damaged (flow/run_block.sh: block, the default, or dual).
# The clean routed block it damages is made once per template under build/block/faults/T/base
# (route stage only; shared by the fault jobs under a lock, rebuilt unless newer than
# $BLOCK_REF when that is set). Exits 0 only if CHECK fails on the copy with its own failure line.
set -u
[ $# -eq 3 ] || { echo "usage: $0 TEMPLATE FAULT CHECK" >&2; exit 2; }
cd "$(dirname "$0")/.."
t=$1 f=$2 c=$3
source tests/lib.sh
p=$(q templates/$t.tcl prefix) || exit 2
# Outside build/block/T, which the clean run (flow/run_block.sh T build/block/T) starts by removing.
design=${DS_DESIGN:-block}
case $design in block) top=ds_block sfx="" ;; dual) top=ds_dual sfx=_dual ;; *) echo "unknown DS_DESIGN $design" >&2; exit 2 ;; esac
export DS_DESIGN=$design
d=build/block/faults/$t/$f$sfx.$c
# What the check must report: its failure line, and for DRC the rule the damage breaks (so
# that an unrelated error elsewhere in the block does not count as a catch).
pat() {  # FAULT CHECK
    case $1.$2 in
        shift.drc_magic)    echo 'rule: [0-9]+ x Metal2 spacing' ;;
        shift.drc_klayout)  echo 'rule: [0-9]+ x m2\.2$' ;;
        no_taps.drc_magic)  echo 'rule: [0-9]+ x .*\(LU\.[23]\)' ;;
        *.lvs)              echo "LVS block $top: FAIL" ;;
        unshift.domain_cross) echo 'DOMAIN_CROSS: FAIL \([1-9][0-9]* unshifted crossings\)' ;;
        drop_master.block_cells) echo 'BLOCK_CELLS: FAIL \(missing from block\.v: [a-z]' ;;
        drop_fill.block_cells) echo 'BLOCK_CELLS: FAIL \(missing from block\.def: fill_' ;;
        drt_early.route)    echo 'ROUTE DRC: [1-9][0-9]* violations' ;;
        turn_fs.orient|fs_row.orient) echo 'ORIENT: FAIL \(.*ls_0 \([a-z0-9_]*\) stands FS, which needs SYMMETRY X; its LEF has SYMMETRY Y' ;;
        turn_fs.stacking)   echo 'STACKING: FAIL \(.*ls_0 stands FS \(a mirrored row\)' ;;
        free_fs.orient)     echo 'ORIENT: FAIL \(1 fault\(s\): TAP_LS_ls_0 \([a-z0-9_]*tap_1\) stands FS in row .* of orientation N ' ;;
        truncate.*)         echo ': FAIL \(.*COMPONENTS section has no END COMPONENTS' ;;
        count.*)            echo ': FAIL \(.*COMPONENTS [0-9]+ ; but [0-9]+ statements read' ;;
        garble.*)           echo ': FAIL \(.*\+ (PLACED|FIXED) wants \( x y \) ORIENT' ;;
        unplaced.*)         echo ': FAIL \(.*component ls_0 has no placement' ;;
        *) echo "no expectation for fault $1 by $2" >&2; exit 2 ;;
    esac
}
# garbled: each of the four garbled COMPONENTS sections in turn, each of which CHECK must fail on.
if [ "$f" = garbled ]; then
    bad=0
    for g in truncate count garble unplaced; do "$0" "$t" $g "$c" || bad=1; done
    exit $bad
fi
want=$(pat "$f" "$c") || exit 2
rm -rf "$d"; mkdir -p "$d"

if [ "$f" = drt_early ]; then
    [ "$c" = route ] || { echo "drt_early is judged by the route gate only" >&2; exit 2; }
    DS_DRT_END_ITER=0 DS_STOP_AFTER=route flow/run_block.sh "$t" "$d/run" > "$d/run.log" 2>&1
    expect_caught "router stopped after iteration 0, by the route gate" "$want" \
        checks/route_drc.sh "$d/run/openroad.log" "$d/run/drt.rpt"
    exit
fi

# The clean routed block (route gate passed), once per template and test run (tests/lib.sh).
base=$(routed_base "$t" "$design") || { echo "$base"; exit 2; }

def=$base/block.def ver=$base/block.v
case $f in
    shift|cut|no_taps|vddl_off) $PYTHON flow/damage.py "$f" "$def" "$d/block.def" || exit 2; def=$d/block.def ;;
    drop_fill) DAMAGE_MASTER=$(tclsh flow/platform.tcl $p fills | awk '{print $NF}') \
                   $PYTHON flow/damage.py drop_master "$def" "$d/block.def" || exit 2; def=$d/block.def ;;
    swap|unshift|lo_on_vpwr|drop_master) $PYTHON flow/damage.py $f "$ver" "$d/block.v" || exit 2; ver=$d/block.v ;;
    turn_fs|fs_row|free_fs)
        case $f in turn_fs) pl="ls_0 ls_0 0 0 FS" ;; fs_row) pl="ls_0 ls_0 0 $(q templates/$t.tcl height) FS" ;; free_fs) pl="TAP_LS_ls_0 TAP_LS_ls_0 0 0 FS" ;; esac
        DAMAGE_PLACE=$pl $PYTHON flow/damage.py place "$def" "$d/block.def" || exit 2; def=$d/block.def ;;
    truncate|count|garble|unplaced) $PYTHON flow/damage.py $f "$def" "$d/block.def" || exit 2; def=$d/block.def ;;
    *) echo "unknown fault $f" >&2; exit 2 ;;
esac
if [ "$c" = block_cells ]; then
    expect_caught "$f by the block-cells check" "$want" tclsh checks/block_cells.tcl "$def" "$ver" "$p" "$(tclsh flow/platform.tcl '' no_access)"
    exit
fi
lef=views/lef/$t.lef
case $c in
    orient)   expect_caught "$f by the orientation check" "$want" tclsh checks/orient_lef.tcl "$def" "$lef"; exit ;;
    stacking) expect_caught "$f by the stacking check" "$want" tclsh checks/island_stacking.tcl "$def" templates/$t.tcl cells/*/layout.tcl; exit ;;
    kit_neighbours) expect_caught "$f by the kit-neighbours count" "$want" tclsh flow/kit_neighbours.tcl "$def" "$p" "$lef"; exit ;;
esac
if [ "$c" = domain_cross ]; then
    expect_caught "$f by the domain-crossing check" "$want" tclsh checks/domain_cross.tcl "$ver" "$p"
    exit
fi
DS_TOP=$top flow/merge.sh "$t" "$def" "$d/block.gds" || exit 2
case $c in
    drc_magic)   expect_caught "$f by Magic DRC"   "$want" checks/drc_magic.sh "$d/block.gds" $top "$d/drc_magic.rpt" ;;
    drc_klayout) expect_caught "$f by KLayout DRC" "$want" checks/drc_klayout.sh "$d/block.gds" $top "$PWD/$d/drc_klayout.lyrdb" ;;
    lvs)         expect_caught "$f by LVS"         "$want" checks/lvs_block.sh "$d/block.gds" $top "$ver" "$p" "$d/lvs" ;;
    route)       echo "the route gate reads the router's output: use drt_early" >&2; exit 2 ;;
esac
