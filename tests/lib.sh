# Test helpers sourced by the job scripts of tests/run.sh.
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
PYTHON=${PYTHON:-python3}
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
    local rpt=$PWD/$out/drc_$deck.txt
    expect_caught "$f by $deck DRC" "DRC $deck ${p}tb_$c: [1-9][0-9]* errors" \
        checks/drc_$deck.sh $out/tb_$c.gds ${p}tb_$c $rpt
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
        $PYTHON checks/pin_access.py $out/cells/$p$c.gds $p$c $(tracks $t) 2 $(tclsh tests/signal_pins.tcl cells/$c/layout.tcl)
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
