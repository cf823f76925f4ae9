#!/usr/bin/env bash
# The test block on one template's rows, from source to sign-off:
#   flow/run_block.sh TEMPLATE OUTDIR
# synthesis (Yosys, flow/synth.tcl) -> OpenROAD (flow/block.tcl) -> route gate (checks/route_drc.sh)
# -> our cells' GDS merged into the routed DEF (Magic, flow/merge.sh) -> Magic drc(full),
# the kit's KLayout deck, netgen LVS (checks/drc_magic.sh, checks/drc_klayout.sh, checks/lvs_block.sh).
# Writes OUTDIR/summary.txt (key value lines, read by flow/report.sh); exits 0 only if every
# gate passed. Env: DS_LIB (Liberty, default views/lib/<T>_tt_025C_1v80.lib), DS_LEF (default
# views/lef/<T>.lef), DS_UTIL (target utilization in percent, default 65); for tests only:
# DS_STOP_AFTER=route (stop after the route gate), DS_DRT_END_ITER (stop the router early).
# With ls_conv_lh_1 in the LEF, the netlist gets level shifters (-DLS) fed by VDDL.
set -u
[ $# -eq 2 ] || { echo "usage: $0 TEMPLATE OUTDIR" >&2; exit 2; }
out=$(realpath -m "$2") t=$1
cd "$(dirname "$0")/.."
root=$PWD
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
q() { tclsh tcl/query.tcl templates/$t.tcl "$@"; }
p=$(q prefix) || exit 2
lib=$(realpath -m "${DS_LIB:-views/lib/${t}_tt_025C_1v80.lib}")
util=${DS_UTIL:-65}
# Cells the netlist must use: those the design names (`C(cell)), the behavioural inversions'
# inverter and the tie cell (flow/platform.tcl).
role() { tclsh flow/platform.tcl "" "$1" | tr ' ' '\n'; }
named=$(grep -o '`C([a-z0-9_]*)' flow/design/block.v | sed 's/`C(\(.*\))/\1/' | sort -u)
use_cells="$(grep -vxF -f <(role shifters) <<< "$named" | tr '\n' ' ')inv_1 $(role tie)"
fail() { echo "BLOCK $t: FAIL ($*)"; echo "status FAIL $*" >> "$out/summary.txt"; exit 1; }
rm -rf "$out"; mkdir -p "$out"
: > "$out/summary.txt"
put() { echo "$*" >> "$out/summary.txt"; }
now() { date +%s.%N; }
since() { printf '%.1f' "$(echo "$(now) - $1" | bc)"; }
[ -s "$lib" ] || fail "no Liberty $lib"
lef=$(realpath -m "${DS_LEF:-views/lef/$t.lef}")
[ -s "$lef" ] || fail "no LEF $lef"
put "template $t"
put "liberty ${lib#$root/}"
put "lef ${lef#$root/}"
# Level shifters join the block once the LEF has them (the VDDL hook of flow/block.tcl).
ls=$(for c in $(grep -xF -f <(role shifters) <<< "$named"); do grep -q "^MACRO $p$c\$" "$lef" && echo $c; done)
if [ -n "$ls" ]; then use_cells="$use_cells $ls"; defs="-DLS"; else defs=""; fi
if [ -n "$defs" ]; then put "level_shifter yes"; else put "level_shifter no"; fi

s=$(now)
DS_PREFIX=$p DS_LIB=$lib DS_SRC=flow/design/block.v DS_OUT=$out/netlist.v DS_CELLS="$use_cells" DS_DEFS="$defs" \
    yosys -q -l "$out/synth.log" -c flow/synth.tcl > /dev/null 2>&1 < /dev/null || fail "synthesis, see $out/synth.log"
put "time_synth $(since $s)"

s=$(now)
DS_ROOT=$root DS_T=$t DS_LEF=$lef DS_NETLIST=$out/netlist.v DS_LIB=$lib DS_OUT=$out DS_UTIL=$util \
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
# Level shifters in adjacent rows must keep the stacking rule of their nwell cuts (ds272).
tclsh checks/island_stacking.tcl "$out/block.def" templates/$t.tcl cells/*/layout.tcl > "$out/stacking.txt" \
    || fail "island stacking: $(cat "$out/stacking.txt")"
cat "$out/stacking.txt"
[ "${DS_STOP_AFTER:-}" = route ] && { put "status PASS (stopped after route)"; echo "BLOCK $t: route PASS"; exit 0; }

s=$(now)
flow/merge.sh $t "$out/block.def" "$out/block.gds" > "$out/merge.txt" || fail "GDS merge: $(cat "$out/merge.txt")"
put "time_merge $(since $s)"

# The three sign-off checks in parallel, each timed.
signoff() {  # NAME COMMAND...
    local name=$1 s; shift; s=$(now)
    "$@" > "$out/$name.txt" 2>&1; local rc=$?
    echo "time_$name $(since $s)" > "$out/$name.time"; return $rc
}
signoff drc_magic   checks/drc_magic.sh   "$out/block.gds" ds_block "$out/drc_magic.rpt" & pm=$!
signoff drc_klayout checks/drc_klayout.sh "$out/block.gds" ds_block "$out/drc_klayout.lyrdb" & pk=$!
signoff lvs         checks/lvs_block.sh   "$out/block.gds" ds_block "$out/block.v" "$p" "$out/lvs" & pl=$!
bad=""
wait $pm || bad="$bad drc_magic"; wait $pk || bad="$bad drc_klayout"; wait $pl || bad="$bad lvs"
for c in drc_magic drc_klayout lvs; do
    cat "$out/$c.txt"; cat "$out/$c.time" >> "$out/summary.txt"
done
put "drc_magic $(sed -n 's/^DRC magic ds_block: \([0-9]*\) errors/\1/p' "$out/drc_magic.txt")"
put "drc_klayout $(sed -n 's/^DRC klayout ds_block: \([0-9]*\) errors/\1/p' "$out/drc_klayout.txt")"
put "lvs $(sed -n 's/^LVS block ds_block: //p' "$out/lvs.txt")"
[ -z "$bad" ] || fail "sign-off:$bad"
put "status PASS"
echo "BLOCK $t: PASS (route DRC 0, Magic DRC 0, KLayout DRC 0, LVS match)"
