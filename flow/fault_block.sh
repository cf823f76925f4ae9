#!/usr/bin/env bash
# A damaged copy of the routed block must be caught by one gate:
#   flow/fault_block.sh TEMPLATE FAULT CHECK
# FAULT: shift | cut | no_taps | vddl_off | drop_fill (the routed DEF, flow/damage.py; drop_fill:
#        every instance of the narrowest fill cell removed) | swap, unshift, lo_on_vpwr,
#        drop_master (the routed Verilog; drop_master: every instance of its rarest master removed)
#        | drt_early (the detailed router stopped after its first iteration)
# CHECK: drc_magic | drc_klayout | lvs | route | domain_cross (checks/domain_cross.tcl)
#        | block_cells (checks/block_cells.tcl)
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
fdir=build/block/faults/$t base=build/block/faults/$t/base$sfx d=build/block/faults/$t/$f$sfx.$c
mkdir -p "$fdir"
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
        *) echo "no expectation for fault $1 by $2" >&2; exit 2 ;;
    esac
}
want=$(pat "$f" "$c") || exit 2
rm -rf "$d"; mkdir -p "$d"

if [ "$f" = drt_early ]; then
    [ "$c" = route ] || { echo "drt_early is judged by the route gate only" >&2; exit 2; }
    DS_DRT_END_ITER=0 DS_STOP_AFTER=route flow/run_block.sh "$t" "$d/run" > "$d/run.log" 2>&1
    expect_caught "router stopped after iteration 0, by the route gate" "$want" \
        checks/route_drc.sh "$d/run/openroad.log" "$d/run/drt.rpt"
    exit
fi

# The clean routed block (route gate passed), once per template and test run.
(
    flock 9
    if ! { [ -s "$base/block.def" ] && grep -qx 'status PASS (stopped after route)' "$base/summary.txt" 2>/dev/null \
           && { [ -z "${BLOCK_REF:-}" ] || [ "$base/summary.txt" -nt "$BLOCK_REF" ]; }; }; then
        DS_STOP_AFTER=route flow/run_block.sh "$t" "$base" > "$fdir/base$sfx.log" 2>&1
    fi
) 9> "$fdir/base$sfx.lock"
grep -qx 'status PASS (stopped after route)' "$base/summary.txt" 2>/dev/null \
    || { echo "ERROR: clean routed block not built, see $fdir/base$sfx.log"; exit 2; }

def=$base/block.def ver=$base/block.v
case $f in
    shift|cut|no_taps|vddl_off) $PYTHON flow/damage.py "$f" "$def" "$d/block.def" || exit 2; def=$d/block.def ;;
    drop_fill) DAMAGE_MASTER=$(tclsh flow/platform.tcl $p fills | awk '{print $NF}') \
                   $PYTHON flow/damage.py drop_master "$def" "$d/block.def" || exit 2; def=$d/block.def ;;
    swap|unshift|lo_on_vpwr|drop_master) $PYTHON flow/damage.py $f "$ver" "$d/block.v" || exit 2; ver=$d/block.v ;;
    *) echo "unknown fault $f" >&2; exit 2 ;;
esac
if [ "$c" = block_cells ]; then
    expect_caught "$f by the block-cells check" "$want" tclsh checks/block_cells.tcl "$def" "$ver" "$p" "$(tclsh flow/platform.tcl '' no_access)"
    exit
fi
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
