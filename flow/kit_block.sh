#!/usr/bin/env bash
# A real block with our cells mixed into the kit's rows (issue 11 item 5): ORFS's own gcd on its
# kit platform (ds272: sky130hd, ds333: sky130hs) with our views added as shipped (views/lef,
# the tt Liberty, our cells' GDS from build/) and every kit buffer, inverter, tie and sequential
# cell on dont_use (its flip-flops are ours), run by ORFS's own Makefile through route and finish; then the kit's KLayout deck
# (feol, beol, offgrid) and Magic drc(full) on ORFS's final merged GDS.
#   flow/kit_block.sh TEMPLATE OUTDIR [CELL.gds ...]
# CELL.gds (tests): damaged copies of our cells; the routed DEF is merged again by ORFS's own
# merge (util/def2stream.py) with each in place of our cell of its name, into kit_block/ beside
# the first of them, and that GDS is signed off instead.
# ORFS writes only under OUTDIR/orfs (its WORK_HOME); the design config is written there at
# run time. The ORFS run is made under a lock and kept for other calls while it is newer than
# $BLOCK_REF (when set: the test runner's job folder), so the clean job and the fault jobs share it.
# Prints "KIT_BLOCK T: PASS|FAIL (...)"; its sign-off folder holds summary.txt (key value lines).
# Asserts: ORFS finished, the router left 0 violations, the final netlist holds >= MIN_OURS of
# our logic cells, no kit buffer, inverter, tie or sequential cell and none of ours on dont_use,
# every cell in an orientation its LEF SYMMETRY and its row allow (checks/orient_lef.tcl),
# both decks report 0 on the final GDS.
set -u
[ $# -ge 2 ] || { echo "usage: $0 TEMPLATE OUTDIR [CELL.gds ...]" >&2; exit 2; }
t=$1; out=$(realpath -m "$2"); shift 2
damaged=(); for g in "$@"; do damaged+=("$(realpath -m "$g")"); done
cd "$(dirname "$0")/.."
root=$PWD
: "${PDK_ROOT:=/opt/pdk}" "${FLOW_HOME:=/opt/orfs/flow}"; export PDK_ROOT
MIN_OURS=50
case $t in
    ds272) plat=sky130hd; kit=sky130_fd_sc_hd ;;
    ds333) plat=sky130hs; kit=sky130_fd_sc_hs ;;
    *) echo "KIT_BLOCK $t: FAIL (no kit platform for template $t)"; exit 2 ;;
esac
p=$(tclsh tcl/query.tcl templates/$t.tcl prefix) || exit 2
lef=$root/views/lef/$t.lef lib=$root/views/lib/${t}_tt_025C_1v80.lib gdsdir=$root/build/$t/cells
so=$out; [ ${#damaged[@]} -gt 0 ] && so=$(dirname "${damaged[0]}")/kit_block
# DS_PIN_PURPOSE_ONLY=1 (a test): the routed DEF merged again with the block's pins on the pin
# purpose only, as ORFS's own technology writes them, into OUTDIR/pin_purpose_only.
[ -n "${DS_PIN_PURPOSE_ONLY:-}" ] && so=$out/pin_purpose_only
mkdir -p "$out"
fail() { echo "KIT_BLOCK $t: FAIL ($*)"; echo "status FAIL $*" >> "$so/summary.txt"; exit 1; }
gds=$(ls "$gdsdir"/$p*.gds 2>/dev/null | tr '\n' ' ')
[ -s "$lef" ] && [ -s "$lib" ] && [ -n "$gds" ] || { echo "KIT_BLOCK $t: FAIL (no $lef, $lib or GDS in $gdsdir: run make)"; exit 1; }
res=$out/orfs/results/$plat/gcd/base
log=$out/orfs/logs/$plat/gcd/base

# ---------------------------------------------------------------- ORFS (once, under a lock)
# pin_metal_lyt HD_LYT PLATFORM: hd's KLayout technology for PLATFORM with every li1..met5 pin
# shape written on the drawing purpose too; fails if the layer map has no such pin entry.
pin_metal_lyt() {
    local n
    n=$(grep -oE "'(li1|met[1-5])\.pin : [0-9]+/16'" "$1" | wc -l)
    [ "$n" -eq 6 ] || { echo "pin entries in $1: $n, want 6" >&2; return 1; }
    sed -e "s|<base-path>./platforms/sky130hd/</base-path>|<base-path>./platforms/$2/</base-path>|" \
        -e "s|sky130hd.lyp|$2.lyp|" \
        -e "s/'\(li1\|met[1-5]\)\.pin : \([0-9]*\)\/16'/&;'+ \1.pin : \2\/20'/g" "$1"
}
orfs() {
    rm -rf "$out/orfs" "$out/orfs.done"
    local klib=$FLOW_HOME/platforms/$plat/lib/${kit}__tt_025C_1v80.lib
    [ -s "$klib" ] || { echo "no kit Liberty $klib"; return 1; }
    # Every kit buffer, inverter and tie, by name (buffers, clock and delay buffers, inverters,
    # clock inverters, conb); the list is kept to check the final netlist against.
    sed -n "s/^ *cell *( *\"\?\(${kit}__\(buf\|bufbuf\|bufinv\|clkbuf\|clkdlybuf4s[0-9]*\|dlygate4sd[0-9]*\|dlymetal6s[0-9]*s\|dlybuf\|inv\|clkinv\|clkinvlp\|conb\)_[0-9]*\)\"\? *).*/\1/p" \
        "$klib" | sort -u > "$out/kit_dont_use.txt"
    [ "$(wc -l < "$out/kit_dont_use.txt")" -ge 10 ] || { echo "too few kit buffers/inverters/ties in $klib"; return 1; }
    # Every kit sequential cell (a cell with an ff, latch or statetable group) too, so that the
    # design's flip-flops map onto ours (dfxtp_1) and stand in the kit's rows.
    awk '/^ *cell *\(/ { c = $0; gsub(/.*cell *\( *"?|"? *\).*/, "", c) } /^ *(ff|latch|statetable) *\(/ { if (c != "") print c; c = "" }' \
        "$klib" > "$out/kit_seq.txt"
    [ "$(wc -l < "$out/kit_seq.txt")" -ge 10 ] || { echo "too few kit sequential cells in $klib"; return 1; }
    sort -u "$out/kit_dont_use.txt" "$out/kit_seq.txt" -o "$out/kit_dont_use.txt"
    # Ours kept out as in our own flow (flow/platform.tcl): level shifters (gcd has one supply)
    # and the manifests' dont_use.
    local ours_dont; ours_dont="$(tclsh flow/platform.tcl $p shifters) $(tclsh flow/platform.tcl $p dont_use)" || return 1
    # Ours kept out of this block until fixed (a row of reports/unmet.md each): none. (ds333
    # mux2_1 was, while our LEF's OBS had no cut layer: the router dropped a via1 half over its
    # own via1, via.1a_b; views/lef/make_lef.tcl now writes the cuts.)
    local left_out=""
    for c in $left_out; do ours_dont="$ours_dont $p$c"; done
    mkdir -p "$out/orfs"
    # Our Liberty with those cells marked dont_use (a run-time copy): ORFS's floorplan stage
    # repairs timing before it reads DONT_USE_CELLS, and sized 19 of gcd's dfxtp_1 into the
    # dynamic dfxtp_tspc_1 (hs) by the library's own word alone.
    tr ' ' '\n' <<< "$ours_dont" | grep . | sort -u > "$out/ours_dont_use.txt"
    local olib=$out/orfs/ours.lib
    awk -v cells="$ours_dont" 'BEGIN { n = split(cells, a, " "); for (i = 1; i <= n; i++) d[a[i]] = 1 }
        { print } match($0, /^ *cell *\( *"?[^")]+"? *\) *\{/) { c = $0; gsub(/.*cell *\( *"?|"? *\).*/, "", c); if (c in d) { print "        dont_use : true ;"; m++ } }
        END { if (m != n) exit 1 }' "$lib" > "$olib" || { echo "not every cell of '$ours_dont' in $lib"; return 1; }
    cat > "$out/orfs/config.mk" <<EOF
# written by flow/kit_block.sh at run time
export DESIGN_NAME = gcd
export DESIGN_NICKNAME = gcd
export PLATFORM = $plat
export VERILOG_FILES = $FLOW_HOME/designs/src/gcd/gcd.v
export SDC_FILE = $FLOW_HOME/designs/$plat/gcd/constraint.sdc
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = 40
export ADDITIONAL_LEFS = $lef
export ADDITIONAL_LIBS = $olib
export ADDITIONAL_GDS = $gds
export DONT_USE_CELLS = $(tr '\n' ' ' < "$out/kit_dont_use.txt") $ours_dont
EOF
    # The KLayout technology ORFS merges the routed DEF with: a run-time copy (never in the repo).
    # sky130hs's own is written in an older option syntax that KLayout 0.30 reads without the
    # layer map for DEF routing (met2..met5 and the vias came out on layers 1/0..12/0, which
    # neither deck checks); its layer map is sky130hd's (the same sky130 layers), so both
    # platforms use hd's, pointed at the platform's folder. Its layer map writes the block's DEF
    # pins on the pin purpose (N/16) only, so the GDS lacked the pin metal the router counted
    # on (a via pad on an I/O pin stood alone: m3.6 on hs's gcd); each pin shape is mapped to
    # the drawing purpose (N/20) as well, as KLayout's '+' notation allows.
    local lyt=$out/orfs/$plat.lyt
    pin_metal_lyt "$FLOW_HOME/platforms/sky130hd/sky130hd.lyt" $plat > "$lyt" || return 1
    # The platform sets these with '=': given on the command line they win.
    local s; s=$(date +%s)
    # Not under our make's jobserver (make check -j8): ORFS's Makefile runs its stages in order.
    # Nor with our make check's variables (FILL_CELLS, TAP, CELLS, ...): ORFS reads several of
    # the same names from the environment (FILL_CELLS "fill_1 fill_2 fill_4" matched no master).
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u FILL_CELLS -u TAP -u CELLS -u LOGIC_CELLS -u SHIFTER_CELLS \
        -u TIE_CELLS -u SEQ_CELLS -u TEMPLATES -u LIB_CORNERS -u KIT_ABUT -u KIT_LIBS -u FRESH_BUILD -u FRESH_BUILD_FLAGS \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$out/orfs/config.mk" WORK_HOME="$out/orfs" NUM_CORES="${DS_CORES:-2}" KLAYOUT_TECH_FILE="$lyt" \
        TIEHI_CELL_AND_PORT="${p}conb_1 HI" TIELO_CELL_AND_PORT="${p}conb_1 LO" \
        MIN_BUF_CELL_AND_PORTS="${p}buf_4 A X" ABC_DRIVER_CELL="${p}buf_1" finish \
        > "$out/orfs.log" 2>&1 < /dev/null || { echo "ORFS flow failed, see $out/orfs.log"; return 1; }
    [ -s "$res/6_final.gds" ] && [ -s "$res/6_final.def" ] && [ -s "$res/6_final.v" ] || { echo "no 6_final.gds/.def/.v in $res"; return 1; }
    echo "time_orfs $(( $(date +%s) - s ))" > "$out/orfs.done"
}
exec 9> "$out.lock"; flock 9
if ! { [ -s "$out/orfs.done" ] && [ -n "${BLOCK_REF:-}" ] && [ "$out/orfs.done" -nt "$BLOCK_REF" ]; }; then
    msg=$(orfs) || { echo "KIT_BLOCK $t: FAIL ($msg)"; exit 1; }
fi
flock -u 9; exec 9>&-

# ---------------------------------------------------------------- sign-off
rm -rf "$so/summary.txt" "$so"/drc_*; mkdir -p "$so"
put() { echo "$*" >> "$so/summary.txt"; }
put "template $t"; put "platform $plat"; cat "$out/orfs.done" >> "$so/summary.txt"
put "kit_dont_use $(wc -l < "$out/kit_dont_use.txt")"
# Router: 0 violations left (its last count in ORFS's detail_route log).
drt=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$log/5_2_route.log" 2>/dev/null | tail -1)
put "route_drc ${drt:-?}"
[ "${drt:-x}" = 0 ] || fail "router left ${drt:-?} violations"
# Cells in the final netlist: ours (logic, not tap/fill), kit buffers/inverters/ties (none).
awk '/^ *[a-zA-Z_][a-zA-Z0-9_]* +[^ (]+ *\(/ { print $1 }' "$res/6_final.v" | sort | uniq -c > "$so/masters.txt"
ours=$(awk -v P="$p" 'index($2, P) == 1 && $2 !~ /(tap|fill)_[0-9]+$/ { n += $1 } END { print n + 0 }' "$so/masters.txt")
bad=$(awk 'NR == FNR { d[$1] = 1; next } ($2 in d) { print $2 }' "$out/kit_dont_use.txt" "$so/masters.txt" | tr '\n' ' ')
put "ours_in_netlist $ours"
awk -v P="$p" 'index($2, P) == 1 { print "master_" $2, $1 }' "$so/masters.txt" >> "$so/summary.txt"
[ -z "$bad" ] || fail "kit cells on dont_use in the netlist: $bad"
bad=$(awk 'NR == FNR { d[$1] = 1; next } ($2 in d) { print $2 }' "$out/ours_dont_use.txt" "$so/masters.txt" | tr '\n' ' ')
[ -z "$bad" ] || fail "our cells on dont_use in the netlist: $bad"
[ "$ours" -ge $MIN_OURS ] || fail "$ours of our cells in the netlist, want >= $MIN_OURS"
# Our cells beside kit cells in a row and across a rail from them (the abutments under test).
klef=$FLOW_HOME/platforms/$plat/lef/${kit}_merged.lef
tclsh flow/kit_neighbours.tcl "$res/6_final.def" $p "$klef" "$lef" > "$so/neighbours.txt" || fail "$(cat "$so/neighbours.txt")"
cat "$so/neighbours.txt" >> "$so/summary.txt"
# Every cell, the kit's and ours, in an orientation its LEF SYMMETRY allows and in its row's.
tclsh checks/orient_lef.tcl "$res/6_final.def" "$klef" "$lef" > "$so/orient.txt" || fail "$(cat "$so/orient.txt")"
put "orient $(cat "$so/orient.txt")"
side=$(sed -n 's/^abut_side //p' "$so/summary.txt")
[ "${side:-0}" -ge $MIN_OURS ] || fail "${side:-0} side-by-side abutments of ours with kit cells, want >= $MIN_OURS"
final=$res/6_final.gds
if [ ${#damaged[@]} -gt 0 ] || [ -n "${DS_PIN_PURPOSE_ONLY:-}" ]; then
    # ORFS's own merge of the same DEF, each damaged copy in place of our GDS of its name.
    files="$FLOW_HOME/platforms/$plat/gds/$kit.gds"
    for g in $gds; do
        r=$g; for d in "${damaged[@]}"; do [ "$(basename "$d")" = "$(basename "$g")" ] && r=$d; done
        files="$files $r"
    done
    for d in "${damaged[@]}"; do grep -qF " $d" <<< " $files" || fail "no cell of ours named $(basename "$d")"; done
    final=$so/6_final.gds tech=$out/orfs/objects/$plat/gcd/base/klayout.lyt
    if [ -n "${DS_PIN_PURPOSE_ONLY:-}" ]; then
        sed "s/;'+ [a-z0-9]*\.pin : [0-9]*\/20'//g" "$tech" > "$so/pin_purpose_only.lyt"
        cmp -s "$tech" "$so/pin_purpose_only.lyt" && fail "no pin-to-drawing entry in $tech"
        tech=$so/pin_purpose_only.lyt
    fi
    KLAYOUT_CMD=klayout "$FLOW_HOME/scripts/klayout.sh" -zz -rd design_name=gcd -rd in_def="$res/6_final.def" \
        -rd in_files="$files" -rd seal_file="" -rd out_file="$final" \
        -rd tech_file="$tech" -rd layer_map= \
        -r "$FLOW_HOME/util/def2stream.py" > "$so/merge.log" 2>&1 < /dev/null && [ -s "$final" ] \
        || fail "merge again, see $so/merge.log"
    put "damaged ${damaged[*]#$root/}${DS_PIN_PURPOSE_ONLY:+ pins on the pin purpose only}"
fi
# Every layer of the final GDS is one of the kit's (the layer map of ORFS's sky130hd technology),
# and the routing layers are there: a layer the decks do not know goes unchecked.
python3 - "$final" "$FLOW_HOME/platforms/sky130hd/sky130hd.lyt" > "$so/layers.txt" <<'PY' || fail "layers of the final GDS: $(tail -n 1 "$so/layers.txt")"
import re, sys, klayout.db as db
gds, lyt = sys.argv[1:]
known = {tuple(map(int, m)) for m in re.findall(r": (\d+)/(\d+)'", open(lyt).read())}
known.add((236, 0))   # the kit cells' own boundary layer
ly = db.Layout(); ly.read(gds)
top = ly.top_cell()
have = {(ly.get_info(i).layer, ly.get_info(i).datatype): db.Region(top.begin_shapes_rec(i)).count() for i in ly.layer_indexes()}
print("layers", " ".join("%d/%d:%d" % (l, d, n) for (l, d), n in sorted(have.items())))
bad = sorted(k for k, n in have.items() if n and k not in known)
need = [(68, 44), (69, 20), (69, 44), (70, 20), (71, 20)]   # via, met2, via2, met3, met4
miss = [k for k in need if not have.get(k)]
if len(known) < 100 or bad or miss:
    print("unknown layers %s, routing layers missing %s" % (bad, miss)); sys.exit(1)
print("all %d layers known to the kit, routing layers present" % len([k for k in have if have[k]]))
# Every pin shape (N/16: the block's I/O pins, the cells' pins) lies on drawn metal (N/20).
bare = {}
for n, l in (("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72)):
    pins, metal = (db.Region(top.begin_shapes_rec(ly.layer(l, d))) for d in (16, 20))
    left = pins - metal
    if not left.is_empty():
        bare[n] = "%d, first at %s" % (left.count(), left.bbox().to_dtype(ly.dbu).p1)
if bare:
    print("pin shapes without drawn metal: %s" % "; ".join("%s %s" % kv for kv in sorted(bare.items()))); sys.exit(1)
print("every pin shape on drawn metal")
PY
# Both decks on the final merged GDS, in parallel.
checks/drc_klayout.sh "$final" gcd "$so/drc_klayout.lyrdb" > "$so/drc_klayout.txt" 2>&1 & pk=$!
checks/drc_magic.sh "$final" gcd "$so/drc_magic.rpt" > "$so/drc_magic.txt" 2>&1 & pm=$!
bad=""
wait $pk || bad="$bad drc_klayout"; wait $pm || bad="$bad drc_magic"
cat "$so/drc_klayout.txt" "$so/drc_magic.txt"
put "drc_klayout $(sed -n 's/^DRC klayout gcd: \([0-9]*\) errors/\1/p' "$so/drc_klayout.txt")"
put "drc_magic $(sed -n 's/^DRC magic gcd: \([0-9]*\) errors/\1/p' "$so/drc_magic.txt")"
[ -z "$bad" ] || fail "sign-off:$bad"
put "status PASS"
echo "KIT_BLOCK $t: PASS ($plat gcd, $ours of our cells, route DRC 0, KLayout 0, Magic 0)"
