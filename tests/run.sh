#!/usr/bin/env bash
# Test runner for `make check`: writes one small job script per test under build/tests/jobs,
# runs them in parallel, prints PASS/FAIL with the time of each, and ends with "N passed, N failed".
# A job passes when its script exits 0. Fault jobs build a damaged copy from the clean source
# and pass only when the check that should catch it fails on it (tests/lib.sh: expect_caught).
# A job may pass with listed misses: a figure that fails exactly as a row of reports/unmet.md
# lists it (tests/lib.sh: listed_misses); its MISS lines are printed before the count, with
# "K listed misses" (they do not fail make check; the job fails if the list and the figure part).
set -u
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
: "${TEMPLATES:=ds272 ds333}" "${CELLS:=inv_1 tap_1}" "${LOGIC_CELLS:=inv_1}" "${TAP:=tap_1}" "${TIE_CELLS:=}" "${FILL_CELLS:=}" "${SHIFTER_CELLS:=}" "${SEQ_CELLS:=}"
J=build/tests/jobs; L=build/tests/logs
rm -rf build/tests build/faults; mkdir -p "$J" "$L"

job() {  # job NAME COMMAND...: one test
    printf '#!/usr/bin/env bash\nset -u\nexport DS_JOB=%s\nsource tests/lib.sh\n%s\n' "$1" "${*:2}" > "$J/$1.sh"
}

for t in $TEMPLATES; do
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    job "$t.lef_size" check_lef_sizes $t
    b=build/$t
    # Every cell between two taps (tb_CELL) and abutted to copies of itself, flipped and
    # mirrored (abut_CELL), all in one GDS (checks/contexts_gds.py): one run of each deck, each
    # context judged on its own and named with its count.
    ctxs=$(for c in $CELLS; do echo ${p}tb_$c ${p}abut_$c; done)
    job "$t.contexts.drc_magic"   checks/drc_magic.sh $b/ctx/contexts.gds $(for x in $ctxs; do echo $x $L/$t.contexts.drc_magic/$x.txt; done)
    job "$t.contexts.drc_klayout" checks/drc_klayout.sh $b/ctx/contexts.gds ${p}contexts $PWD/$L/$t.contexts.drc_klayout.lyrdb $ctxs
    # LVS against the hand-written schematic with the template's devices (fill cells: no_devices below), and pin access of
    # every cell with signal pins.
    for c in $LOGIC_CELLS $SHIFTER_CELLS $SEQ_CELLS $TAP $TIE_CELLS; do
        job "$t.$c.lvs" checks/lvs.sh $b/ext/$p$c.spice $p$c $b/sch/$c.spice $c $L/$t.$c.lvs.rpt
    done
    for c in $LOGIC_CELLS $SHIFTER_CELLS $SEQ_CELLS $TIE_CELLS; do
        job "$t.$c.pin_access" $PYTHON checks/pin_access.py $b/cells/$p$c.gds $p$c \$\(tracks $t\) \$PIN_ACCESS_MIN $(tclsh tests/signal_pins.tcl cells/$c/layout.tcl)
    done
    # tt, ss at 100 C (worst leakage) and ss at -40 C (weakest drive).
    for c in $LOGIC_CELLS; do
        for corner in tt ss ss_cold; do
            job "$t.$c.sim_$corner" checks/sim_vs_model.sh $b/ext/${p}${c}_pex.spice $p$c cells/$c/model.v $c $corner build/tests/sim/$t.$c.$corner
        done
    done
    # Sequential cells: the clocked model check (checks/sim_vs_model.tcl clock=, clear=: capture,
    # hold in both clock phases, the clear asserted and released in both; a latch's enable and a
    # pulse generator's clock as the clock) at the same corners.
    for c in $SEQ_CELLS; do
        sopt="clock=$(tclsh tcl/cells.tcl clock $c)"
        tclsh tcl/cells.tcl get $c ff clear > /dev/null 2>&1 && sopt="$sopt clear=$(tclsh tcl/cells.tcl get $c ff clear | tr -d '!')"
        for corner in tt ss ss_cold; do
            job "$t.$c.sim_$corner" checks/sim_vs_model.sh $b/ext/${p}${c}_pex.spice $p$c cells/$c/model.v $c $corner build/tests/sim/$t.$c.$corner $sopt
        done
        # A dynamic cell's stated clock and pulse limits (manifest limits; bench/sequentials.tcl).
        lim=""; tclsh tcl/cells.tcl get $c limits > /dev/null 2>&1 && lim=1
        [ -n "$lim" ] && job "$t.$c.limits" tclsh bench/sequentials.tcl -src $t -check 1 -out build/tests/seqbench/$t.$c $c
        # Faults (issue 14), for every sequential cell by its manifest: the clock of one stage cut
        # (checks/faults.tcl desc_cut_stage_clock) is caught by the clocked model check (a pulse
        # generator, whose output the model check samples after its pulse: by its stated pulse
        # width); its data input and its output swapped in the schematic by LVS.
        if [ "$(tclsh tcl/cells.tcl kind $c)" = pulse ]; then
            job "$t.$c.fault.cut_stage_clock.limits" fault_seq_bench $t $c desc_cut_stage_clock
        else
            job "$t.$c.fault.cut_stage_clock.sim_tt" fault_sim $t $c desc_cut_stage_clock tt $sopt
        fi
        job "$t.$c.fault.swap_data_out_schematic.lvs" fault_lvs_schematic $t $c $(tclsh tcl/cells.tcl data $c) $(tclsh tcl/cells.tcl out $c)
        # A latch with its keeper's hold taken out (its storage node left dynamic): caught by the
        # low-frequency bench (ss 100 C), not by the model check's 2 ns vectors.
        if [ -n "$lim" ] && [ "$(tclsh tcl/cells.tcl kind $c)" = latch ]; then
            job "$t.$c.fault.no_keeper.limits" expect_caught "\"$c without its keeper's hold by the low-frequency bench\"" "\"LIMITS $t $c: FAIL .*does not hold\"" tclsh bench/sequentials.tcl -src $t -check 1 -what hold -fault no_keeper -out build/tests/seqbench/$t.$c.no_keeper $c
        fi
    done
    # Each cell's own further faults, as its manifest names them (manifest faults; tcl/cells.tcl
    # faults CELL): a description fault caught by the model check at tt (a flip-flop's clocked
    # walk, with its clear) or by LVS, or two nets swapped in the schematic caught by LVS.
    for c in $CELLS; do
        sopt=""
        if [[ " $SEQ_CELLS " == *" $c "* ]]; then
            sopt="clock=$(tclsh tcl/cells.tcl clock $c)"
            tclsh tcl/cells.tcl get $c ff clear > /dev/null 2>&1 && sopt="$sopt clear=$(tclsh tcl/cells.tcl get $c ff clear | tr -d '!')"
        fi
        # (not `b`: the template's build folder above)
        while read -r kind f1 f2; do
            case $kind in
                sim)           job "$t.$c.fault.${f1#desc_}.sim_tt" fault_sim $t $c $f1 tt $sopt ;;
                lvs_layout)    job "$t.$c.fault.${f1#desc_}.lvs" fault_lvs_layout $t $c $f1 ;;
                lvs_schematic) job "$t.$c.fault.swap_${f1}_${f2}_schematic.lvs" fault_lvs_schematic $t $c $f1 $f2 ;;
            esac
        done < <(tclsh tcl/cells.tcl faults $c)
    done
    # Level shifters: the model check with A on VDDL at the nominal and the lowest stated
    # VDDL (X full swing: >= 90 % / <= 10 % of VPWR), each at tt, ss 100 C and ss -40 C.
    for c in $SHIFTER_CELLS; do
        for v in nominal min; do
            vddl=$(tclsh tcl/cells.tcl get $c vddl $v)
            # At the lowest VDDL the check is of swing, not speed: a 10 ns cycle at and above
            # 0.70 V; below it the check's own cycle, 10x longer per 100 mV (20 us at 0.40 V).
            per=""; [ $v = min ] && [ "$(echo "$vddl >= 0.7" | bc)" = 1 ] && per=period=10n
            for corner in tt ss ss_cold; do
                job "$t.$c.sim_${corner}_vddl_$v" checks/sim_vs_model.sh $b/ext/${p}${c}_pex.spice $p$c cells/$c/model.v $c $corner build/tests/sim/$t.$c.$corner.$v vddl=$vddl $per
            done
        done
    done
    # Hold: X stays full swing 1 ms (and 2 ms) after one edge with A static, at ss 100 C and
    # ss -40 C, at the stated nominal and minimum VDDL; below its range ls_conv_lh_1 must fail it.
    for c in $SHIFTER_CELLS; do job "$t.$c.hold" checks/shifter_hold.sh $t $c build/tests/hold/$t; done
    [ -d cells/ls_conv_lh_1 ] && job "$t.fault.below_vddl_min.hold" expect_caught "\"ls_conv_lh_1 hold at 0.40 V\"" "\"HOLD $t ls_conv_lh_1: FAIL\"" checks/shifter_hold.sh $t ls_conv_lh_1 build/tests/hold_fault/$t 0.4
    # The same check below a stated minimum must fail: ls_vbuf_lh_1 at 0.70 V, ss -40 C.
    [ -d cells/ls_vbuf_lh_1 ] && job "$t.fault.below_vddl_min.sim_ss_cold" expect_caught "\"ls_vbuf_lh_1 at 0.70 V, ss -40 C\"" "\"SIM $p.* [1-9][0-9]* mismatches\"" checks/sim_vs_model.sh $b/ext/${p}ls_vbuf_lh_1_pex.spice ${p}ls_vbuf_lh_1 cells/ls_vbuf_lh_1/model.v ls_vbuf_lh_1 ss_cold build/tests/sim/$t.below_min vddl=0.70 period=10n
    # Faults of particular shifters: IN/INB swapped on the conventional one, the pass-transistor
    # node of the voltage-buffer one cut (issue 12 item 7).
    for cf in ls_conv_lh_1:swap_in_inb ls_vbuf_lh_1:cut_pass; do
        c=${cf%%:*} f=${cf#*:}
        [ -d cells/$c ] || continue
        job "$t.fault.$f.lvs"     fault_lvs_layout $t $c desc_$f
        job "$t.fault.$f.sim_tt"  fault_sim $t $c desc_$f tt vddl=$(tclsh tcl/cells.tcl get $c vddl nominal)
    done
    job "$t.fault.swap_in_inb_schematic.lvs" fault_lvs_schematic $t ls_conv_lh_1 A INB
    # Cells with no logic: fill cells have no element at all; DC tests.
    for c in $FILL_CELLS; do job "$t.$c.no_devices" tclsh checks/no_devices.tcl $b/ext/$p$c.spice $p$c; done
    for corner in tt ss; do
        for c in $TAP $FILL_CELLS; do
            job "$t.$c.dc_rails_$corner" tclsh checks/dc_test.tcl rails $b/ext/$p$c.spice $p$c $corner build/tests/dc/$t.$c.$corner
        done
        for c in $TIE_CELLS; do
            job "$t.$c.dc_tie_$corner" tclsh checks/dc_test.tcl tie $b/ext/$p$c.spice $p$c $corner build/tests/dc/$t.$c.$corner
        done
    done
    job "$t.fault.no_ntap.lvs"          fault_lvs_layout $t $TAP no_ntap
    job "$t.fault.rail_short.no_devices" fault_extracted $t fill_1 rail_short NODEV.*FAIL tclsh checks/no_devices.tcl @NET@ ${p}fill_1
    job "$t.fault.rail_short.dc_rails"  fault_extracted $t fill_1 rail_short DC.rails.*FAIL tclsh checks/dc_test.tcl rails @NET@ ${p}fill_1 tt @OUT@
    job "$t.fault.no_tie_contact.lvs"   fault_lvs_layout $t conb_1 no_tie_contact
    job "$t.fault.no_tie_contact.dc_tie" fault_extracted $t conb_1 no_tie_contact DC.tie.*FAIL tclsh checks/dc_test.tcl tie @NET@ ${p}conb_1 tt @OUT@
    # The tie limit itself: LO's resistor 10x as long in a copy of the extracted netlist (the layout
    # has no room for it) drops more than the limit at the stated load.
    job "$t.fault.long_tie.dc_tie" "mkdir -p build/faults/$t/long_tie && awk '/res_generic_po/ && \$2 == \"LO\" { sub(/l=[0-9.]+/, \"l=1.0\") } { print }' $b/ext/${p}conb_1.spice > build/faults/$t/long_tie/conb_1.spice && ! cmp -s $b/ext/${p}conb_1.spice build/faults/$t/long_tie/conb_1.spice && expect_caught 'LO tie 10x longer by the DC test' 'DC tie .*: FAIL .*limit' tclsh checks/dc_test.tcl tie build/faults/$t/long_tie/conb_1.spice ${p}conb_1 tt build/faults/$t/long_tie/chk"
    # Faults: each damaged copy is made from the clean source and must be caught.
    job "$t.fault.li_spacing.drc_magic"   fault_drc $t inv_1 li_spacing magic
    job "$t.fault.li_spacing.drc_klayout" fault_drc $t inv_1 li_spacing klayout
    job "$t.fault.no_gate_contact.lvs"    fault_lvs_layout $t inv_1 no_gate_contact
    job "$t.fault.swapped_schematic.lvs"  fault_lvs_schematic $t inv_1 A Y
    job "$t.fault.pin_off_track.pin_access" fault_pin_access $t inv_1 pin_off_track
    job "$t.fault.cut_strap.lvs"          fault_lvs_layout $t buf_1 cut_strap
    job "$t.fault.cut_strap.sim_tt"       fault_sim $t buf_1 cut_strap tt
done
# Every cell of a template abutted in two rows (the second mirrored), in both DRC decks.
for t in $TEMPLATES; do
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    job "$t.all_abut.drc_magic"   checks/drc_magic.sh   build/$t/ctx/all_abut.gds ${p}all_abut $L/$t.all_abut.drc_magic.txt
    job "$t.all_abut.drc_klayout" checks/drc_klayout.sh build/$t/ctx/all_abut.gds ${p}all_abut $PWD/$L/$t.all_abut.drc_klayout.lyrdb
done
# Our cells inside the kit's rows (stacked, mirrored, against the kit's taps, diagonal kit
# neighbours: checks/kit_rows.tcl), in both DRC decks.
for t in ${KIT_ABUT:-}; do
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    job "$t.kit_abut.drc_magic"   checks/drc_magic.sh   build/$t/ctx/kit_abut.gds ${p}kit_abut $L/$t.kit_abut.drc_magic.txt
    job "$t.kit_abut.drc_klayout" checks/drc_klayout.sh build/$t/ctx/kit_abut.gds ${p}kit_abut $PWD/$L/$t.kit_abut.drc_klayout.lyrdb
done
# Bad cell descriptions: each must stop with a message naming the cell and field, writing nothing.
for f in tests/cases/bad_cells/*.tcl; do
    job "schema.$(basename "$f" .tcl)" expect_schema_error "$f"
done
# Self-tests of the runners on the kit's own cells (clean accepted, damaged rejected).
for s in drc_runner lvs_runner sim; do job "selftest.$s" tests/cases/${s}_selftest.sh; done

# Further groups of jobs, one file per concern (each calls `job NAME COMMAND...`).
for f in tests/jobs.d/*.sh; do [ -e "$f" ] && source "$f"; done
# JOBS=REGEX runs only the jobs whose names match (for work on one cell; a full run has none).
if [ -n "${JOBS:-}" ]; then
    ls "$J" | sed 's/\.sh$//' | grep -Ev -- "$JOBS" | while read -r n; do rm -f "$J/$n.sh"; done
    echo "subset of the jobs: JOBS='$JOBS' ($(ls "$J" | wc -l) jobs)"
fi

# The order jobs start in (xargs keeps it): the run ends when its last job does, so the longest
# start first (SLOW_FIRST, each pattern a rank, measured: the ORFS and OpenROAD blocks take
# minutes, most jobs seconds); jobs that damage a block another job routes (tests/lib.sh
# routed_base, flow/kit_block.sh's shared ORFS run: both made under a lock) start last
# (WAIT_LAST), when it is made, so that they do not hold a slot waiting for it. Then by name.
SLOW_FIRST='^block\.kit\.ds[0-9]+$ ^block\.(dual\.|gcd\.)?ds[0-9]+$ ^block\..*\.fault\..*\.route$ \.resim$ \.limits$ \.determinism$ ^tree\.(new_cell|fault\.new_cell) ^selftest\. ^models\.yosys$ pin_access_drt rows_kit kit_abut rows_c01'
WAIT_LAST='^block\..*\.fault\. ^ds[0-9]+\.stacking\.c04_'
order_jobs() {
    awk -v slow="$SLOW_FIRST" -v last="$WAIT_LAST" '
        BEGIN { ns = split(slow, S, " "); nl = split(last, W, " ") }
        { r = ns + 1
          for (i = 1; i <= ns; i++) if ($0 ~ S[i]) { r = i; break }
          if (r == ns + 1) for (i = 1; i <= nl; i++) if ($0 ~ W[i]) r = ns + 2
          printf "%03d %s\n", r, $0 }' | sort -k1,1n -k2,2 | cut -d" " -f2
}
# Each job's wall time and CPU time (user + system of all it ran, /usr/bin/time): the CPU seconds
# are what the run costs on a loaded machine.
start=$(date +%s)
mkdir -p build/tests/cpu
ls "$J" | sed 's/\.sh$//' | order_jobs | xargs -P "$(nproc)" -I{} bash -c '
    s=$(date +%s.%N)
    if /usr/bin/time -f "%U %S" -o build/tests/cpu/{} bash build/tests/jobs/{}.sh > build/tests/logs/{}.log 2>&1; then r=PASS; else r=FAIL; fi
    cpu=$(awk "NF == 2 && \$1 ~ /^[0-9.]+\$/ { c = \$1 + \$2 } END { print c }" build/tests/cpu/{} 2>/dev/null)
    printf "%s %-50s %6.1f s %7.1f cpu  %s\n" $r {} $(echo "$(date +%s.%N) - $s" | bc) "${cpu:-0}" "$(tail -n 1 build/tests/logs/{}.log | cut -c1-110)"
' | sort -k2 | tee build/tests/results.txt
pass=$(grep -c '^PASS' build/tests/results.txt); fail=$(grep -c '^FAIL' build/tests/results.txt)
echo "total test time $(( $(date +%s) - start )) s; logs in build/tests/logs"
# The build's share, when make check built first (checks/ci_time.sh reads this line).
[ -n "${MAKE_START:-}" ] && echo "make check: build $(( start - MAKE_START )) s (fresh build: ${FRESH_BUILD:-?}), tests $(( $(date +%s) - start )) s, $(nproc) cores"
checks/stage_times.sh build/tests/results.txt || true
# The one list of figures not yet met, before the count.
echo; echo "Figures not yet met (reports/unmet.md):"; grep '^|' reports/unmet.md; echo
# The listed misses of the passing jobs (build/tests/misses/JOB.txt, tests/lib.sh listed_misses).
misses=$(cat build/tests/misses/*.txt 2>/dev/null)
[ -n "$misses" ] && echo "$misses"
echo "$(grep -c '^MISS ' <<< "$misses") listed misses (each a row of reports/unmet.md; they do not fail make check)"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
