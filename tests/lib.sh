# Test helpers sourced by the job scripts of tests/run.sh.
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
PYTHON=${PYTHON:-python3}
# The minimum of hit points per signal pin (README: "Pin access >= 2 hit points").
PIN_ACCESS_MIN=2
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

q() { tclsh tcl/query.tcl "$@"; }
tracks() { echo $(q templates/$1.tcl tracks li1 x) $(q templates/$1.tcl tracks li1 y); }  # XP XO YP YO

# Build a damaged copy of CELL in TEMPLATE with the fault proc FAULT (checks/faults.tcl)
# into build/faults/TEMPLATE/CELL.FAULT[.TAG] (a tag per job, as jobs run in parallel);
# fails loudly if the copy cannot be built.
build_fault() {
    local t=$1 c=$2 f=$3 out=build/faults/$1/$2.$3${4:+.$4}
    rm -rf "$out"; mkdir -p "$out"
    DS_FAULT=$f DS_TEMPLATE=templates/$t.tcl DS_CELL=cells/$c/layout.tcl DS_OUT=$out/cells \
        $MAGIC tcl/retarget.tcl > "$out/build.log" 2>&1 < /dev/null \
        || { echo "ERROR: damaged copy $f of $c not built"; cat "$out/build.log"; exit 2; }
    # The tap cell placed beside it is the clean one (unless the tap is the damaged cell).
    [ "$c" = tap_1 ] || cp build/$t/cells/$(q templates/$t.tcl prefix)tap_1.{gds,lef} "$out/cells/"
    echo "$out"
}

# expect_caught DESCRIPTION PATTERN COMMAND...: the check must exit non-zero and print PATTERN
# (its own failure line), so that a crash or a missing file does not count as a catch.
expect_caught() {
    local what=$1 pat=$2; shift 2
    local out; out=$("$@" 2>&1); local rc=$?
    echo "$out"
    if [ $rc -ne 0 ] && grep -Eq "$pat" <<< "$out"; then echo "caught: $what"; return 0; fi
    echo "NOT CAUGHT: $what (exit $rc)"; return 1
}

fault_drc() {  # TEMPLATE CELL FAULT magic|klayout
    local t=$1 c=$2 f=$3 deck=$4 p; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f $deck) || { echo "$out"; exit 2; }
    $PYTHON checks/place_array.py $out/tb_$c.gds ${p}tb_$c $(q templates/$t.tcl height) \
        "${p}tap_1 $p$c ${p}tap_1" --gds $out/cells/$p$c.gds --gds $out/cells/${p}tap_1.gds \
        --lef $out/cells/$p$c.lef --lef $out/cells/${p}tap_1.lef || exit 2
    # The damaged context beside a clean one in one GDS, checked as <T>.contexts.drc_* check
    # every cell (checks/contexts_gds.py): the error must be counted to the damaged one.
    $PYTHON checks/contexts_gds.py $out/contexts.gds ${p}contexts $out/tb_$c.gds build/$t/ctx/abut_$c.gds || exit 2
    local run
    case $deck in
        magic)   run=(checks/drc_magic.sh $out/contexts.gds ${p}tb_$c $out/drc_magic_tb.txt ${p}abut_$c $out/drc_magic_abut.txt) ;;
        klayout) run=(checks/drc_klayout.sh $out/contexts.gds ${p}contexts $PWD/$out/drc_klayout.lyrdb ${p}tb_$c ${p}abut_$c) ;;
    esac
    expect_caught "$f by $deck DRC" "DRC $deck ${p}tb_$c: [1-9][0-9]* errors" "${run[@]}"
}

fault_lvs_layout() {  # TEMPLATE CELL FAULT
    local t=$1 c=$2 f=$3 p; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f) || { echo "$out"; exit 2; }
    checks/extract.sh $out/cells/$p$c.gds $p$c $out/ext || exit 2
    expect_caught "$f by LVS" "LVS $p$c: FAIL" \
        checks/lvs.sh $out/ext/$p$c.spice $p$c build/$t/sch/$c.spice $c $out/lvs.rpt
}

fault_lvs_schematic() {  # TEMPLATE CELL NET1 NET2: the hand-written schematic with two nets swapped
    local t=$1 c=$2 a=$3 b=$4 p; p=$(q templates/$t.tcl prefix)
    local out=build/faults/$t/$c.swap_${a}_$b; mkdir -p $out
    # Swap the nets on device lines only (ports stay), as a wrong schematic would have them.
    awk -v a=$a -v b=$b '/^X/ { for (i = 2; i <= NF; i++) { if ($i == a) $i = b; else if ($i == b) $i = a } } { print }' \
        build/$t/sch/$c.spice > $out/$c.spice
    cmp -s build/$t/sch/$c.spice $out/$c.spice && { echo "ERROR: swap changed nothing"; exit 2; }
    expect_caught "$a/$b swapped in the schematic by LVS" "LVS $p$c: FAIL" \
        checks/lvs.sh build/$t/ext/$p$c.spice $p$c $out/$c.spice $c $out/lvs.rpt
}

fault_pin_access() {  # TEMPLATE CELL FAULT
    local t=$1 c=$2 f=$3 p; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f) || { echo "$out"; exit 2; }
    expect_caught "$f by pin access" "FAIL \(minimum" \
        $PYTHON checks/pin_access.py $out/cells/$p$c.gds $p$c $(tracks $t) $PIN_ACCESS_MIN $(tclsh tests/signal_pins.tcl cells/$c/layout.tcl)
}

fault_pin_access_drt() {  # TEMPLATE CELL FAULT PIN: the router must find no access point on PIN
    local t=$1 c=$2 f=$3 pin=$4
    local out; out=$(build_fault $t $c $f drt) || { echo "$out"; exit 2; }
    expect_caught "$f by drt pin access" "PINACCESS_DRT $t: FAIL .*[ :]$c/$pin( |\))" \
        checks/pin_access_drt.sh $t $out/cells $out/drt $c
}

# A bad description must exit 1 with the message its first line states, and leave no output.
expect_schema_error() {
    local f=$1 out=build/tests/schema/$(basename $1 .tcl)
    local want; want=$(sed -n 's/^# expect: //p' "$f")
    [ -n "$want" ] || { echo "ERROR: $f has no '# expect:' line"; exit 2; }
    rm -rf "$out"; mkdir -p "$out"
    local msg; msg=$(DS_TEMPLATE=templates/ds272.tcl DS_CELL=$f DS_OUT=$out $MAGIC tcl/retarget.tcl 2>&1 < /dev/null)
    local rc=$?
    echo "$msg" | grep drawshift
    [ $rc -ne 0 ] || { echo "FAIL: accepted"; return 1; }
    grep -qF -- "$want" <<< "$msg" || { echo "FAIL: message lacks '$want'"; return 1; }
    [ -z "$(ls -A $out)" ] || { echo "FAIL: output left behind: $(ls -A $out)"; return 1; }
    echo "rejected with: $want"
}

# Every LEF SIZE is sites x site width by the row height.
check_lef_sizes() {
    local t=$1 p h w bad=0; p=$(q templates/$t.tcl prefix); h=$(q templates/$t.tcl height); w=$(q templates/$t.tcl site width)
    for lef in build/$t/cells/*.lef; do
        local c; c=$(basename $lef .lef); c=${c#$p}
        local want; want=$(printf 'SIZE %.3f BY %.3f ;' $(echo "$(q cells/$c/layout.tcl sites) * $w" | bc) $h)
        local got; got=$(grep -o 'SIZE.*;' $lef)
        if [ "$got" = "$want" ]; then echo "$c: $got"; else echo "$c: FAIL '$got' want '$want'"; bad=1; fi
    done
    [ $bad -eq 0 ]
}

fault_sim() {  # TEMPLATE CELL FAULT CORNER [OPTION..]: the damaged copy's extracted netlist must fail the model check
    local t=$1 c=$2 f=$3 corner=$4 p; p=$(q templates/$t.tcl prefix); shift 4
    local out; out=$(build_fault $t $c $f sim) || { echo "$out"; exit 2; }
    checks/extract.sh $out/cells/$p$c.gds $p$c $out/ext || exit 2
    expect_caught "$f by simulation" "SIM $p$c $corner: .*([1-9][0-9]* mismatches|ERROR|not full swing|X)" \
        checks/sim_vs_model.sh $out/ext/${p}${c}_pex.spice $p$c cells/$c/model.v $c $corner $out/sim "$@"
}

# fault_extracted TEMPLATE CELL FAULT PATTERN CHECK...: build the damaged copy, extract it, and
# run CHECK with @NET@ (its LVS netlist) and @OUT@ (a scratch folder) filled in; must be caught.
fault_extracted() {
    local t=$1 c=$2 f=$3 pat=$4 p; shift 4; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f ext.$$) || { echo "$out"; exit 2; }
    checks/extract.sh $out/cells/$p$c.gds $p$c $out/ext || exit 2
    local args=("${@//@NET@/$out/ext/$p$c.spice}"); args=("${args[@]//@OUT@/$out/chk}")
    expect_caught "$f by ${2##*/}" "$pat" "${args[@]}"
}

# fault_seq_bench TEMPLATE CELL FAULT: the damaged copy's extracted netlist must fail the cell's
# stated limits (bench/sequentials.tcl -check 1), as a pulse generator's clock cut must.
fault_seq_bench() {
    local t=$1 c=$2 f=$3 p; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f bench) || { echo "$out"; exit 2; }
    checks/extract.sh $out/cells/$p$c.gds $p$c $out/ext || exit 2
    expect_caught "$f by the stated limits" "LIMITS $t $c: FAIL" \
        tclsh bench/sequentials.tcl -src $t -check 1 -pex $c=$out/ext/${p}${c}_pex.spice -out $out/bench $c
}

# Case c-01 arrays (tests/jobs.d/rows.sh).
fault_rows() {  # TEMPLATE MODE CELL FAULT magic|klayout: the array with CELL's damaged copy in
    local t=$1 m=$2 c=$3 f=$4 deck=$5 p; p=$(q templates/$t.tcl prefix)
    local out; out=$(build_fault $t $c $f rows_$m.$deck) || { echo "$out"; exit 2; }
    local ka=(); [ $m = kit ] && ka=($(kit_of $t) x x)
    DS_CELLS_FIRST=$out/cells DS_ROWS=build/$t/ctx/rows_$m.rows checks/stack_array.sh $t $m $out/rows_$m.gds "${ka[@]}" || exit 2
    local rpt=$out/rows_$m.$deck; [ $deck = klayout ] && rpt=$PWD/$rpt.lyrdb || rpt=$rpt.txt
    expect_caught "$c $f in rows_$m by $deck DRC" "DRC $deck ${p}rows_$m: [1-9][0-9]* errors" \
        checks/drc_$deck.sh $out/rows_$m.gds ${p}rows_$m $rpt
}
fault_c01() {  # TEMPLATE CELL FAULT magic|klayout: case c-01's arrangement of CELL's damaged copy, caught unlisted
    local t=$1 c=$2 f=$3 deck=$4
    local out; out=$(build_fault $t $c $f c01.$deck) || { echo "$out"; exit 2; }
    expect_caught "$c $f in case c-01 by $deck DRC" "C01 $t $deck: FAIL \(.*$c: [1-9][0-9]* errors .*not listed" \
        env DS_CELLS_FIRST=$out/cells DS_C01_CELLS=$c checks/case_c01.sh $t $deck $out/c01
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

# liberty_damage EXPECT DESC PATTERN SRC OUT PREFIX KIND CELL ARGS...: OUT is the Liberty file SRC
# damaged by checks/liberty_faults.tcl KIND PREFIX<CELL> ARGS (made here, at test time); then the
# re-simulation of CELL alone on it. EXPECT caught: it must fail with a line matching PATTERN (the
# damaged entry reported OUTSIDE); EXPECT passes: a damage inside the tolerance, it must end OK.
liberty_damage() {
    local expect=$1 what=$2 pat=$3 src=$4 out=$5 prefix=$6 kind=$7 cell=$8; shift 8
    tclsh checks/liberty_faults.tcl $kind "$src" "$out" $prefix$cell "$@" || exit 2
    local cmd=(tclsh checks/liberty_resim.tcl "$out" "${out%.lib}.resim" cells=$cell)
    if [ "$expect" = caught ]; then
        expect_caught "$what" "$pat" "${cmd[@]}"
    else
        expect_passes "$what" "RESIM .*: OK" "${cmd[@]}"
    fi
}

# liberty_damage_sanity DESC PATTERN SRC OUT PREFIX KIND CELL ARGS...: the same damaged copy,
# which checks/liberty_sanity.tcl must fail with a line matching PATTERN.
liberty_damage_sanity() {
    local what=$1 pat=$2 src=$3 out=$4 prefix=$5 kind=$6 cell=$7; shift 7
    tclsh checks/liberty_faults.tcl $kind "$src" "$out" $prefix$cell "$@" || exit 2
    expect_caught "$what" "$pat" tclsh checks/liberty_sanity.tcl "$out"
}

# expect_passes DESCRIPTION PATTERN COMMAND...: the check must exit 0 and print PATTERN (a damage
# inside its tolerance must not be reported).
expect_passes() {
    local what=$1 pat=$2; shift 2
    local out; out=$("$@" 2>&1); local rc=$?
    echo "$out"
    if [ $rc -eq 0 ] && grep -Eq "$pat" <<< "$out"; then echo "passes, as it must: $what"; return 0; fi
    echo "REPORTED, but inside the tolerance: $what (exit $rc)"; return 1
}

# routed_base TEMPLATE DESIGN: the clean routed block of DESIGN (block, dual; flow/run_block.sh
# stopped after the route gate), made once per template and test run under a lock in
# build/block/faults/T/base[_dual] and shared by every job that damages or reads it (rebuilt
# unless newer than $BLOCK_REF when that is set). Prints its folder; exits 2 if it cannot be made.
routed_base() {
    local t=$1 design=$2 sfx=""
    [ "$design" = block ] || sfx=_$design
    local fdir=build/block/faults/$t base=build/block/faults/$t/base$sfx
    mkdir -p "$fdir"
    (
        flock 9
        if ! { [ -s "$base/block.def" ] && grep -qx 'status PASS (stopped after route)' "$base/summary.txt" 2>/dev/null \
               && { [ -z "${BLOCK_REF:-}" ] || [ "$base/summary.txt" -nt "$BLOCK_REF" ]; }; }; then
            DS_DESIGN=$design DS_STOP_AFTER=route flow/run_block.sh "$t" "$base" > "$fdir/base$sfx.log" 2>&1
        fi
    ) 9> "$fdir/base$sfx.lock"
    grep -qx 'status PASS (stopped after route)' "$base/summary.txt" 2>/dev/null \
        || { echo "ERROR: clean routed block not built, see $fdir/base$sfx.log"; return 2; }
    echo "$base"
}

# listed_misses COMMAND...: a check whose failures may be listed misses (checks/case_c01.sh):
# its output is shown; when it passes, its MISS lines (each a failure exactly as
# reports/unmet.md lists it) go to build/tests/misses/$DS_JOB.txt, which tests/run.sh prints
# before the count. Exits as the command does.
listed_misses() {
    local out rc; out=$("$@" 2>&1); rc=$?
    echo "$out"
    if [ $rc -eq 0 ]; then
        mkdir -p build/tests/misses
        grep '^MISS ' <<< "$out" > "build/tests/misses/${DS_JOB:-unnamed}.txt"
    fi
    return $rc
}

# ---- Just past and just inside a gate's limit (issue 31): EXPECT caught (the check must fail on
# the damaged copy with its own failure line) or passes (a damage inside the limit: it must pass).
expect_case() {  # EXPECT DESCRIPTION CAUGHT-PATTERN PASS-PATTERN COMMAND...
    local e=$1 what=$2 cp=$3 pp=$4; shift 4
    if [ "$e" = caught ]; then expect_caught "$what" "$cp" "$@"; else expect_passes "$what" "$pp" "$@"; fi
}

# pin_hits_case EXPECT TEMPLATE CELL PIN N: a copy of the built cell with PIN cut down to exactly N
# of its hit points (checks/pin_access_faults.py), then the pin-access check of every signal pin.
pin_hits_case() {
    local e=$1 t=$2 c=$3 pin=$4 n=$5 p; p=$(q templates/$t.tcl prefix)
    local out=build/faults/$t/$c.pin_hits_$pin$n; rm -rf $out; mkdir -p $out
    $PYTHON checks/pin_access_faults.py build/$t/cells/$p$c.gds $p$c $(tracks $t) $pin $n $out/$p$c.gds || exit 2
    expect_case $e "$c $pin with $n hit points" "PINACCESS $p$c $pin: $n hit points FAIL \(minimum" "PINACCESS $p$c $pin: $n hit points ok" \
        $PYTHON checks/pin_access.py $out/$p$c.gds $p$c $(tracks $t) $PIN_ACCESS_MIN $(tclsh tests/signal_pins.tcl cells/$c/layout.tcl)
}

# dc_case EXPECT tie|rails TEMPLATE CELL SIDE FACTOR CORNER: a copy of the cell's extracted netlist
# at FACTOR x the DC test's limit, sized from the clean cell measured now (checks/dc_faults.tcl:
# tie, SIDE HI or LO: a resistor in series with the port; rails, SIDE -: one across the rails).
dc_case() {
    local e=$1 m=$2 t=$3 c=$4 side=$5 f=$6 corner=$7 p; p=$(q templates/$t.tcl prefix)
    local out=build/faults/$t/$c.dc_${m}_$side$f; rm -rf $out; mkdir -p $out
    tclsh checks/dc_faults.tcl $m $side $f build/$t/ext/$p$c.spice $p$c $corner $out/$p$c.spice $out/make || exit 2
    local sd=" $side"; [ "$side" = - ] && sd=
    expect_case $e "$c $m$sd at $f x the limit by the DC test" "DC $m $p$c $corner: FAIL .*limit" "DC $m $p$c $corner: ok" \
        tclsh checks/dc_test.tcl $m $out/$p$c.spice $p$c $corner $out/chk
}

# lvs_sch_case EXPECT TEMPLATE CELL KIND ARGS..: a copy of the cell's schematic for TEMPLATE damaged
# by checks/view_faults.tcl (ports P1 P2: two ports swapped on its .subckt line alone; scale DEVICE
# w|l FACTOR: one device, with any fingers netgen merges with it), LVS'd against the clean extraction.
lvs_sch_case() {
    local e=$1 t=$2 c=$3 k=$4 p; shift 4; p=$(q templates/$t.tcl prefix)
    local out=build/faults/$t/$c.sch_$k.$(IFS=_; echo "$*"); rm -rf $out; mkdir -p $out
    local a=("$@"); [ $k = ports ] && a=($c "$@")
    tclsh checks/view_faults.tcl $k build/$t/sch/$c.spice $out/$c.spice "${a[@]}" || exit 2
    local pat="LVS $p$c: FAIL .*[Pp]roperty errors"; [ $k = ports ] && pat="LVS $p$c: FAIL \(port order"
    expect_case $e "$c schematic $k $* by LVS" "$pat" "LVS $p$c: match" \
        checks/lvs.sh build/$t/ext/$p$c.spice $p$c $out/$c.spice $c $out/lvs.rpt
}

# parity_case EXPECT FIGURE FACTOR CELL LEAKMAX: checks/kit_parity.tcl (ds272 against hd) on the
# vs_kit bench's results for CELL, measured now, with one figure of ours set to FACTOR x hd's
# (delay: tplh and tphl; leakage: every leak* figure; area: our MACRO's SIZE in a copy of the LEF
# view made hd's, its width x FACTOR) and the others inside their limits (delay 0.99x, leakage
# 1.00x hd's, area hd's). LEAKMAX: the leakage limit the parity job states.
parity_case() {
    local e=$1 fig=$2 f=$3 c=$4 lmax=$5 d=build/tests/vs_kit/parity_$2_$3
    local hdlef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    rm -rf $d; mkdir -p $d
    tclsh bench/vs_kit.tcl -templates ds272 -out $d/run $c > $d/report.md || { echo "ERROR: the bench failed on $c"; exit 2; }
    local sd=0.99 sl=1.0 sa=1.0
    case $fig in delay) sd=$f ;; leakage) sl=$f ;; area) sa=$f ;; *) echo "ERROR: figure $fig"; exit 2 ;; esac
    awk -F'\t' -v OFS='\t' -v sd=$sd -v sl=$sl 'NR == FNR { if ($3 == "kit") k[$1 FS $2 FS $4] = $5; next }
        $3 == "ds272" && $4 ~ /^(tplh|tphl)$/ { $5 = sprintf("%.10g", k[$1 FS $2 FS $4] * sd); n++ }
        $3 == "ds272" && $4 ~ /^leak/ && (($1 FS $2 FS $4) in k) { $5 = sprintf("%.10g", k[$1 FS $2 FS $4] * sl); n++ }
        { print } END { if (!n) exit 1 }' $d/run/results.tsv $d/run/results.tsv > $d/results.tsv \
        || { echo "ERROR: no figure of ds272 $c to set"; exit 2; }
    local w h; read -r w h < <(awk -v m=sky130_fd_sc_hd__$c '$1 == "MACRO" { in_m = ($2 == m) } in_m && $1 == "SIZE" { print $2, $4; exit }' $hdlef)
    [ -n "$h" ] || { echo "ERROR: no SIZE of $c in hd's LEF"; exit 2; }
    awk -v m=ds272__$c -v s="$(awk -v w=$w -v h=$h -v f=$sa 'BEGIN { printf "SIZE %.3f BY %.3f ;", w * f, h }')" \
        '$1 == "MACRO" { in_m = ($2 == m) } in_m && $1 == "SIZE" { sub(/SIZE.*/, s); n++ } { print } END { if (n != 1) exit 1 }' \
        build/views/lef/ds272.lef > $d/ds272.lef || { echo "ERROR: no MACRO ds272__$c in the LEF view"; exit 2; }
    echo "ds272 $c: $fig x$f of hd's (delays ${sd}x, leakage ${sl}x, width ${sa}x hd's $w um)"
    local pat; case $fig in delay) pat="MISSED: $c (tt|ss) mean delay" ;; leakage) pat="MISSED: $c (tt|ss) leakage" ;; area) pat="MISSED: $c area" ;; esac
    expect_case $e "$c $fig x$f of hd's by kit parity" "$pat" "KIT_PARITY ds272: PASS" \
        tclsh checks/kit_parity.tcl $d/results.tsv ds272 $d/ds272.lef $hdlef ds272__ sky130_fd_sc_hd__ $lmax $c
}

# swing_case EXPECT TEMPLATE CELL PIN high|low FRACTION: a copy of the cell's simulation netlist
# whose PIN settles at FRACTION x VPWR in one state (a resistor sized from the clean cell:
# checks/swing_faults.tcl), then the model check at tt (full swing: >= 90 % / <= 10 %).
swing_case() {
    local e=$1 t=$2 c=$3 pin=$4 l=$5 f=$6 p; p=$(q templates/$t.tcl prefix)
    local out=build/faults/$t/$c.swing_$pin$l$f; rm -rf $out; mkdir -p $out
    tclsh checks/swing_faults.tcl $pin $l $f build/$t/ext/${p}${c}_pex.spice $p$c cells/$c/model.v $c tt $out/${p}${c}_pex.spice $out/make || exit 2
    expect_case $e "$c $pin's $l level at $f x VPWR by the model check" "SIM $p$c tt: .* [1-9][0-9]* mismatches" "SIM $p$c tt: [1-9][0-9]* vectors, 0 mismatches" \
        checks/sim_vs_model.sh $out/${p}${c}_pex.spice $p$c cells/$c/model.v $c tt $out/sim
}
