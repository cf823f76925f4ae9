#!/usr/bin/env bash
# The test block on one template's rows, from source to sign-off:
#   flow/run_block.sh TEMPLATE OUTDIR
# synthesis (Yosys, flow/synth.tcl) -> OpenROAD (flow/block.tcl) -> route gate (checks/route_drc.sh)
# -> our cells' GDS merged into the routed DEF (Magic, flow/merge.sh) -> Magic drc(full),
# the kit's KLayout deck, netgen LVS (checks/drc_magic.sh, checks/drc_klayout.sh, checks/lvs_block.sh).
# Writes OUTDIR/summary.txt (key value lines, read by flow/report.sh); exits 0 only if every
# gate passed. Env: DS_LIB (Liberty, default views/lib/<T>_tt_025C_1v80.lib), DS_LEF (default
# views/lef/<T>.lef), DS_UTIL (target utilization in percent, default 65); for tests only:
# DS_STOP_AFTER=route (stop after the route gate), DS_DRT_END_ITER (stop the router early),
# DS_ROUTED (sign off a copy of a run stopped after route, below).
# DS_DESIGN: block (default: flow/design/block.v; with ls_conv_lh_1 in the LEF, level shifters
# (-DLS) fed by VDDL), dual (the two-supply block ds_dual of flow/design/dual.tcl: a VDDL band,
# flow/domains.tcl; every row cell of the library, checks/block_cells.tcl) or gcd (ORFS's gcd, $FLOW_HOME/designs/src/gcd, on our cells alone; another
# design with DS_GCD_SRC (Verilog) and DS_GCD_TOP (its top module)).
# DS_PERIOD: the clock period in ns (default 2.0 for block and gcd, 10 for dual).
set -u
[ $# -eq 2 ] || { echo "usage: $0 TEMPLATE OUTDIR" >&2; exit 2; }
out=$(realpath -m "$2") t=$1
cd "$(dirname "$0")/.."
root=$PWD
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
q() { tclsh tcl/query.tcl templates/$t.tcl "$@"; }
p=$(q prefix) || exit 2
lib=$(realpath -m "${DS_LIB:-views/lib/${t}_tt_025C_1v80.lib}")
design=${DS_DESIGN:-block}
# Target utilization: 65 %; ORFS's gcd 40 % (its own sky130hd setting).
util=${DS_UTIL:-$([ "$design" = gcd ] && echo 40 || echo 65)}
: "${FLOW_HOME:=/opt/orfs/flow}"
role() { tclsh flow/platform.tcl "" "$1" | tr ' ' '\n'; }
fail() { echo "BLOCK $t: FAIL ($*)"; echo "status FAIL $*" >> "$out/summary.txt"; exit 1; }
rm -rf "$out"; mkdir -p "$out"
: > "$out/summary.txt"
put() { echo "$*" >> "$out/summary.txt"; }
now() { date +%s.%N; }
since() { printf '%.1f' "$(echo "$(now) - $1" | bc)"; }
if [ -n "${DS_ROUTED:-}" ]; then
    # DS_ROUTED: a run of this template and design stopped after route (DS_STOP_AFTER=route, its
    # gates passed; tests/lib.sh routed_base): sign-off goes on from a copy of it, so that a test
    # run routes each block once for its clean job and its faults alike.
    grep -qx 'status PASS (stopped after route)' "$DS_ROUTED/summary.txt" 2>/dev/null || fail "DS_ROUTED $DS_ROUTED: no run stopped after route"
    grep -qx "template $t" "$DS_ROUTED/summary.txt" && grep -qx "design $design" "$DS_ROUTED/summary.txt" \
        || fail "DS_ROUTED $DS_ROUTED: not a $design run on $t"
    cp -a "$DS_ROUTED"/. "$out"/
    sed -i '/^status /d' "$out/summary.txt"
    put "routed_in ${DS_ROUTED#$root/}"
    top=$(sed -n 's/^top //p' "$out/summary.txt")
    [ -n "$top" ] && [ -s "$out/block.def" ] && [ -s "$out/block.v" ] || fail "DS_ROUTED $DS_ROUTED: no top, block.def or block.v"
else
[ -s "$lib" ] || fail "no Liberty $lib"
lef=$(realpath -m "${DS_LEF:-views/lef/$t.lef}")
[ -s "$lef" ] || fail "no LEF $lef"
put "template $t"
put "design $design"
put "liberty ${lib#$root/}"
put "lef ${lef#$root/}"
defs="" domains=0
case $design in
block)
    top=ds_block src=flow/design/block.v period=${DS_PERIOD:-2.0}
    # Cells the netlist must use: those the design names (`C(cell)), the behavioural inversions'
    # inverter and the tie cell (flow/platform.tcl).
    named=$(grep -o '`C([a-z0-9_]*)' $src | sed 's/`C(\(.*\))/\1/' | sort -u)
    use_cells="$(grep -vxF -f <(role shifters) <<< "$named" | tr '\n' ' ')inv_1 $(role tie)"
    # Level shifters join the block once the LEF has them (the VDDL hook of flow/block.tcl).
    ls=$(for c in $(grep -xF -f <(role shifters) <<< "$named"); do grep -q "^MACRO $p$c\$" "$lef" && echo $c; done)
    if [ -n "$ls" ]; then use_cells="$use_cells $ls"; defs="-DLS"; fi
    if [ -n "$defs" ]; then put "level_shifter yes"; else put "level_shifter no"; fi ;;
dual)
    # Every row cell: the logic cells, the shifters, the sequential cells, the tie (its clock
    # buffers also by CTS; taps and fills by the flow); those on the no-access list are out
    # (flow/platform.tcl). DS_NO_ACCESS (flow/platform.tcl) replaces that list, to show the failures.
    top=ds_dual src=$out/dual.v period=${DS_PERIOD:-10} domains=1
    tclsh flow/design/dual.tcl $p "$src" "$lib" > "$out/design.txt" || fail "design: $(cat "$out/design.txt")"
    cat "$out/design.txt"
    use_cells=$(sed -n 's/^dual: cells //p' "$out/design.txt")
    [ -n "$use_cells" ] || fail "design: no cell list in $out/design.txt"
    use_cells="$use_cells $(role tie)"
    put "no_access $(tclsh flow/platform.tcl '' no_access | sed 's/^$/none/')" ;;
gcd)
    top=${DS_GCD_TOP:-gcd} src=${DS_GCD_SRC:-$FLOW_HOME/designs/src/gcd/gcd.v} period=${DS_PERIOD:-2.0}
    [ -s "$src" ] || fail "no $src"
    use_cells=$(role flop)   # its flip-flops map onto ours
    put "no_access $(tclsh flow/platform.tcl '' no_access | sed 's/^$/none/')" ;;
*) fail "unknown DS_DESIGN $design" ;;
esac
put "top $top"

s=$(now)
DS_PREFIX=$p DS_LIB=$lib DS_SRC=$src DS_TOP=$top DS_DOMAINS=$domains DS_OUT=$out/netlist.v DS_CELLS="$use_cells" DS_DEFS="$defs" \
    yosys -q -l "$out/synth.log" -c flow/synth.tcl > /dev/null 2>&1 < /dev/null || fail "synthesis, see $out/synth.log"
put "time_synth $(since $s)"

s=$(now)
DS_ROOT=$root DS_T=$t DS_LEF=$lef DS_NETLIST=$out/netlist.v DS_LIB=$lib DS_OUT=$out DS_UTIL=$util DS_TOP=$top DS_PERIOD=$period \
    openroad -exit -no_init flow/block.tcl > "$out/openroad.log" 2>&1 < /dev/null
rc=$?
put "time_openroad $(since $s)"
grep -q '^done 1$' "$out/metrics.txt" 2>/dev/null && [ $rc -eq 0 ] || fail "openroad exit $rc, see $out/openroad.log"
cat "$out/metrics.txt" >> "$out/summary.txt"

checks/route_drc.sh "$out/openroad.log" "$out/drt.rpt" > "$out/route_drc.txt"
rc=$?
cat "$out/route_drc.txt"
put "route_drc $(sed -n 's/^ROUTE DRC: \([0-9]*\) violations.*/\1/p' "$out/route_drc.txt")"
read -r pw np pc < <(sed -n 's/^pin access: \([0-9]*\) warnings, \([0-9]*\) of \([0-9]*\) pins.*/\1 \2 \3/p' "$out/route_drc.txt")
put "pin_access_warnings ${pw:-?}"; put "pins_no_access ${np:-?}"; put "pins ${pc:-?}"
read -r wl vias < <(sed -n 's/^wirelength \([0-9.]*\) um, vias \([0-9]*\)/\1 \2/p' "$out/route_drc.txt")
put "wirelength ${wl:-?}"; put "vias ${vias:-?}"
[ $rc -eq 0 ] || fail "route DRC, see $out/route_drc.txt"
# Every cell in an orientation its LEF SYMMETRY allows and in its row's orientation; cells bound
# to upright rows (tcl/rows.tcl) in upright rows only, none across a rail from another.
tclsh checks/orient_lef.tcl "$out/block.def" "$lef" > "$out/orient.txt" || fail "orientations: $(cat "$out/orient.txt")"
cat "$out/orient.txt"
put "orient $(sed -n 's/^ORIENT: ok (\([0-9]*\) components.*/\1 components, each as its LEF allows/p' "$out/orient.txt")"
tclsh checks/island_stacking.tcl "$out/block.def" templates/$t.tcl cells/*/layout.tcl > "$out/stacking.txt" \
    || fail "island stacking: $(cat "$out/stacking.txt")"
cat "$out/stacking.txt"
# Two supplies: every signal leaving the VDDL domain goes through a shifter's low pin.
if [ $domains = 1 ]; then
    tclsh checks/domain_cross.tcl "$out/block.v" $p > "$out/domain_cross.txt" 2>&1 || fail "domain crossings: $(head -n 3 "$out/domain_cross.txt")"
    cat "$out/domain_cross.txt"
    put "domain_cross $(sed -n 's/^DOMAIN_CROSS: PASS (\([0-9]*\) crossings.*/\1/p' "$out/domain_cross.txt") crossings, all shifted"
fi
# The two-supply block holds every row cell of the library (checks/block_cells.tcl, the cells
# from the manifests; those on the no-access list named, not asked for).
if [ $design = dual ]; then
    tclsh checks/block_cells.tcl "$out/block.def" "$out/block.v" $p "$(tclsh flow/platform.tcl '' no_access)" > "$out/block_cells.txt" 2>&1 \
        || fail "block cells: $(cat "$out/block_cells.txt")"
    cat "$out/block_cells.txt"
    put "block_cells $(sed -n 's/^BLOCK_CELLS: PASS (\([0-9]* of [0-9]*\) .*/\1/p' "$out/block_cells.txt")"
fi
# Two supplies: OpenSTA across both domains, the VDDL cells on the low-voltage Liberty (tt_lv).
if [ $domains = 1 ]; then
    liblv=$(realpath -m "${DS_LIB_LV:-build/views/lib/${t}_tt_025C_1v20.lib}")
    [ -s "$liblv" ] || fail "no low-voltage Liberty $liblv (make $liblv)"
    put "liberty_vddl ${liblv#$root/}"
    s=$(now)
    DS_LIB=$lib DS_LIB_LV=$liblv DS_PG_NETLIST=$out/block.v DS_NETLIST=$out/block_sta.v DS_SPEF=$out/block.spef \
        DS_TOP=$top DS_PERIOD=$period DS_DRIVER=$(role driver | sed "s/^/$p/") DS_OUT=$out \
        sta -no_init -exit flow/sta_domains.tcl > "$out/sta_domains.txt" 2>&1 < /dev/null
    put "time_sta_domains $(since $s)"
    grep '^STA_DOMAINS: worst' "$out/sta_domains.txt" || fail "domain STA: $(grep -m1 'STA_DOMAINS\|Error' "$out/sta_domains.txt")"
    read -r ws wh wx < <(sed -n 's/^STA_DOMAINS: worst slack \([-0-9.]*\) ns (setup), \([-0-9.]*\) ns (hold), \([-0-9.]*\) ns through.*/\1 \2 \3/p' "$out/sta_domains.txt")
    put "worst_slack_domains ${ws:-?}"; put "worst_hold_slack_domains ${wh:-?}"; put "worst_slack_through_shifter ${wx:-?}"
fi
[ "${DS_STOP_AFTER:-}" = route ] && { put "status PASS (stopped after route)"; echo "BLOCK $t: route PASS"; exit 0; }
fi

s=$(now)
DS_TOP=$top flow/merge.sh $t "$out/block.def" "$out/block.gds" > "$out/merge.txt" || fail "GDS merge: $(cat "$out/merge.txt")"
put "time_merge $(since $s)"

# The three sign-off checks in parallel, each timed.
signoff() {  # NAME COMMAND...
    local name=$1 s; shift; s=$(now)
    "$@" > "$out/$name.txt" 2>&1; local rc=$?
    echo "time_$name $(since $s)" > "$out/$name.time"; return $rc
}
signoff drc_magic   checks/drc_magic.sh   "$out/block.gds" $top "$out/drc_magic.rpt" & pm=$!
signoff drc_klayout checks/drc_klayout.sh "$out/block.gds" $top "$out/drc_klayout.lyrdb" & pk=$!
signoff lvs         checks/lvs_block.sh   "$out/block.gds" $top "$out/block.v" "$p" "$out/lvs" & pl=$!
bad=""
wait $pm || bad="$bad drc_magic"; wait $pk || bad="$bad drc_klayout"; wait $pl || bad="$bad lvs"
for c in drc_magic drc_klayout lvs; do
    cat "$out/$c.txt"; cat "$out/$c.time" >> "$out/summary.txt"
done
put "drc_magic $(sed -n "s/^DRC magic $top: \([0-9]*\) errors/\1/p" "$out/drc_magic.txt")"
put "drc_klayout $(sed -n "s/^DRC klayout $top: \([0-9]*\) errors/\1/p" "$out/drc_klayout.txt")"
put "lvs $(sed -n "s/^LVS block $top: //p" "$out/lvs.txt")"
[ -z "$bad" ] || fail "sign-off:$bad"
put "status PASS"
echo "BLOCK $t: PASS (route DRC 0, Magic DRC 0, KLayout DRC 0, LVS match)"
