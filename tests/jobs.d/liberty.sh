# Liberty views (views/liberty/characterize.tcl; built by `make` into build/views/lib/).
# Per library (every one make builds: tt, ss, ff; the shifters' VDDL 0.60 V ones; the VDDL
# domain's 1.20 V one): OpenSTA reads it without warnings and times a path through each cell;
# every entry type of every cell agrees with an independent re-simulation
# (checks/liberty_resim.tcl: every arc at its middle point, internal power, pin capacitance,
# leakage, the constraints by bisection, each output's max_transition and max_capacitance at
# the point of its greatest transition; the same points on every run). Once: the committed
# views/lib equal the regenerated ones; one cell regenerated again is byte-identical.
# Faults: damaged copies made at test time under build/faults/liberty must be caught, and a
# damage just inside each tolerance must pass (case c-02-liberty-entries and one pair per
# tolerance on both sides). Case c-05-leakage-gmin: the committed leakage of its cells against a
# simulation converged in gmin, and leakage at ngspice's default gmin caught.
LIB_CORNER_NAMES=$(tclsh sim/sim.tcl name ${LIB_CORNERS:-tt ss ff})
for t in $TEMPLATES; do
    for cn in $LIB_CORNER_NAMES; do
        job "liberty.$t.$cn.sta"   tclsh checks/liberty_sta.tcl build/views/lib/${t}_$cn.lib build/tests/liberty/sta.${t}_$cn
        job "liberty.$t.$cn.resim" tclsh checks/liberty_resim.tcl build/views/lib/${t}_$cn.lib build/tests/liberty/resim.${t}_$cn
    done
done
# (LIB_CORNERS from the Makefile: tt, ss, ff and the shifters' VDDL 0.60 V corners.) The VDDL
# domain's low-voltage library (corner tt_lv, only the cells that domain may hold).
for t in $TEMPLATES; do
    cn=$(tclsh sim/sim.tcl name tt_lv)
    job "liberty.$t.$cn.sta"   tclsh checks/liberty_sta.tcl build/views/lib/${t}_$cn.lib build/tests/liberty/sta.${t}_$cn
    job "liberty.$t.$cn.resim" tclsh checks/liberty_resim.tcl build/views/lib/${t}_$cn.lib build/tests/liberty/resim.${t}_$cn
done
job "liberty.committed_equals_regenerated" tclsh checks/compare_views.tcl views/lib build/views/lib
# Same inputs, same numbers: inv_1 of the first template at ss, characterized again.
lt=${TEMPLATES%% *}
job "liberty.determinism" "rm -rf build/tests/liberty/regen && tclsh views/liberty/characterize.tcl cell $lt inv_1 ss build/tests/liberty/regen && cmp build/tests/liberty/regen/inv_1.lib build/views/liberty/$lt/ss/inv_1.lib && echo 'inv_1 ss regenerated: byte-identical'"

# ---- faults (each on a copy of the first template's tt library)
lp=$(tclsh tcl/query.tcl templates/$lt.tcl prefix)
lsrc=build/views/lib/${lt}_tt_025C_1v80.lib
lf=build/faults/liberty
job "liberty.fault.halved_delay.resim" "tclsh checks/liberty_faults.tcl halve $lsrc $lf/halved.lib ${lp}buf_1 cell_rise || exit 2; expect_caught 'cell_rise of buf_1 halved by resim' 'RESIM .*: FAIL' tclsh checks/liberty_resim.tcl $lf/halved.lib build/tests/liberty/resim.halved cells=buf_1"
# the clear arc of a flop with a clear (dfrtp_1): its cell_fall halved, the clock arc kept
[ -d cells/dfrtp_1 ] && job "liberty.fault.halved_clear.resim" "tclsh checks/liberty_faults.tcl halve $lsrc $lf/halved_clear.lib ${lp}dfrtp_1 rising_edge/cell_fall || exit 2; expect_caught 'the clear arc of dfrtp_1 halved by resim' 'timing +cell_fall RESET_B->Q.*OUTSIDE' tclsh checks/liberty_resim.tcl $lf/halved_clear.lib build/tests/liberty/resim.halved_clear cells=dfrtp_1"
job "liberty.fault.no_timing.sta" "tclsh checks/liberty_faults.tcl drop_timing $lsrc $lf/no_timing.lib ${lp}inv_2 || exit 2; expect_caught 'inv_2 without timing arcs by sta' 'no path through .*${lp}inv_2.*|STA .*: FAIL' tclsh checks/liberty_sta.tcl $lf/no_timing.lib build/tests/liberty/sta.no_timing"
job "liberty.fault.no_timing.resim" "tclsh checks/liberty_faults.tcl drop_timing $lsrc $lf/no_timing_r.lib ${lp}inv_2 || exit 2; expect_caught 'inv_2 without timing arcs by resim' 'no arc A -> Y.*OUTSIDE' tclsh checks/liberty_resim.tcl $lf/no_timing_r.lib build/tests/liberty/resim.no_timing cells=inv_2"
job "liberty.fault.bad_template.sta" "tclsh checks/liberty_faults.tcl bad_template $lsrc $lf/bad_template.lib || exit 2; expect_caught 'unknown table template by sta' 'Warning .*template.*not found' tclsh checks/liberty_sta.tcl $lf/bad_template.lib build/tests/liberty/sta.bad_template"
job "liberty.fault.one_value_1pct.compare" "tclsh checks/liberty_faults.tcl nudge views/lib/${lt}_tt_025C_1v80.lib $lf/nudged/${lt}_tt_025C_1v80.lib ${lp}inv_1 cell_fall || exit 2; expect_caught 'one delay 1 % off by compare' 'COMPARE .*: FAIL' tclsh checks/compare_views.tcl views/lib/${lt}_tt_025C_1v80.lib $lf/nudged/${lt}_tt_025C_1v80.lib"
# Case c-02-liberty-entries (a-e here, f with the LEF below): each damage by cell, pin and
# entry (checks/liberty_faults.tcl scale / swap), caught by the re-simulation on every run.
# ld EXPECT NAME PATTERN KIND CELL ARGS...: one job on a copy of $lsrc.
ld() { local e=$1 n=$2 pat=$3 k=$4 c=$5; shift 5; job "liberty.$([ $e = caught ] && echo fault || echo inside).$n.resim" liberty_damage $e "'$n: $c $*'" "'$pat'" $lsrc $lf/$n.lib $lp $k $c "$@"; }
if [ -d cells/nand3_1 ] && [ -d cells/nand2_1 ] && [ -d cells/dfxtp_1 ]; then
    ld caught c02a_arc_from_B_halved     'timing +cell_(rise|fall) B->Y.*OUTSIDE'             scale nand3_1 Y cell_rise,cell_fall 0.5 related_pin=B
    ld caught c02b_setup_hold_swapped    'constraint +D (setup|hold)_rising.*OUTSIDE'         swap  dfxtp_1 D setup_rising hold_rising
    ld caught c02c_pin_cap_doubled       'cap +[AB] (rise_|fall_)?capacitance.*OUTSIDE'       scale nand2_1 A,B capacitance,rise_capacitance,fall_capacitance 2
    ld caught c02d_leakage_x10           'leak +(leakage_power|cell_leakage_power).*OUTSIDE'  scale nand2_1 - leakage_power,cell_leakage_power 10
    # a swapped edge (cell_rise and cell_fall exchanged) and a flipped sense
    ld caught edge_swapped               'timing +cell_(rise|fall) A->Y.*OUTSIDE'             swap  nand2_1 Y cell_rise cell_fall related_pin=A
    ld caught sense_flipped              'B->Y when A: timing_sense .*OUTSIDE'                flip_sense nand2_1 Y related_pin=B
fi
# The limits themselves, on both sides: timing 10 % (c-02 e), capacitance 10 %, leakage 10 %,
# internal power 10 % (each just past and just inside); constraints 10 % (setup, D falling) and
# their 15 ps floor (hold, D rising: 15 ps +- 8 ps added).
tt4=cell_rise,cell_fall,rise_transition,fall_transition
for f in 1.12 0.88; do ld caught c02e_timing_x$f 'timing +.*A->Y.*OUTSIDE' scale inv_1 Y $tt4 $f; done
for f in 1.08 0.92; do ld passes c02e_timing_x$f '' scale inv_1 Y $tt4 $f; done
for f in 1.14 0.87; do
    ld caught cap_x$f     'cap +A .*OUTSIDE'           scale inv_1 A capacitance,rise_capacitance,fall_capacitance $f
    ld caught leakage_x$f 'leak .*OUTSIDE'             scale nand2_1 - leakage_power,cell_leakage_power $f
    ld caught power_x$f   'power +(rise|fall)_power.*OUTSIDE' scale inv_1 Y rise_power,fall_power $f
done
for f in 1.06 0.94; do
    ld passes cap_x$f     '' scale inv_1 A capacitance,rise_capacitance,fall_capacitance $f
    ld passes leakage_x$f '' scale nand2_1 - leakage_power,cell_leakage_power $f
    ld passes power_x$f   '' scale inv_1 Y rise_power,fall_power $f
done
if [ -d cells/dfxtp_1 ]; then
    for f in 1.14 0.87; do ld caught setup_x$f 'constraint +D setup_rising fall_constraint.*OUTSIDE' scale dfxtp_1 D fall_constraint $f timing_type=setup_rising; done
    for f in 1.06 0.94; do ld passes setup_x$f '' scale dfxtp_1 D fall_constraint $f timing_type=setup_rising; done
    for d in 0.023 -0.023; do ld caught hold_shift$d 'constraint +D hold_rising rise_constraint.*OUTSIDE' shift dfxtp_1 D rise_constraint $d timing_type=hold_rising; done
    for d in 0.007 -0.007; do ld passes hold_shift$d '' shift dfxtp_1 D rise_constraint $d timing_type=hold_rising; done
fi
# Case c-03-liberty-limits (issue 30): an output's max_transition (the greatest transition of
# its tables) and max_capacitance (the greatest load characterized), compared by the
# re-simulation (at the point of the greatest transition) and by the sanity check (exactly).
# a: inv_1 Y's max_transition replaced by the least transition of its own tables (min for max);
# b: its max_capacitance doubled. Then the limits of both sides of each tolerance (timing 10 %,
# capacitance 10 %), just past and just inside.
if [ -d cells/inv_1 ]; then
    ld caught c03a_min_for_max 'timing +Y max_transition.*OUTSIDE' min_for_max inv_1 Y
    ld caught c03b_max_capacitance_x2 'cap +Y max_capacitance.*OUTSIDE' scale inv_1 Y max_capacitance 2
    job "liberty.fault.c03a_min_for_max.sanity" liberty_damage_sanity "'c03a: inv_1 Y max_transition min for max by sanity'" "'SANITY .*: FAIL .*inv_1/Y max_transition'" $lsrc $lf/c03a_s.lib $lp min_for_max inv_1 Y
    # STA itself: the test paths' slews now exceed the understated limit (a doubled max_capacitance
    # is no violation there: the resim and sanity jobs catch it)
    job "liberty.fault.c03a_min_for_max.sta" "tclsh checks/liberty_faults.tcl min_for_max $lsrc $lf/c03a_sta.lib ${lp}inv_1 Y || exit 2; expect_caught 'c03a: inv_1 Y max_transition min for max by sta' 'limit violated: .*(VIOLATED)' tclsh checks/liberty_sta.tcl $lf/c03a_sta.lib build/tests/liberty/sta.c03a"
    job "liberty.fault.c03b_max_capacitance_x2.sanity" liberty_damage_sanity "'c03b: inv_1 Y max_capacitance x2 by sanity'" "'SANITY .*: FAIL .*inv_1/Y max_capacitance'" $lsrc $lf/c03b_s.lib $lp scale inv_1 Y max_capacitance 2
    for f in 1.12 0.88; do ld caught max_transition_x$f 'timing +Y max_transition.*OUTSIDE' scale inv_1 Y max_transition $f; done
    for f in 1.08 0.92; do ld passes max_transition_x$f '' scale inv_1 Y max_transition $f; done
    for f in 1.14 0.87; do ld caught max_capacitance_x$f 'cap +Y max_capacitance.*OUTSIDE' scale inv_1 Y max_capacitance $f; done
    for f in 1.06 0.94; do ld passes max_capacitance_x$f '' scale inv_1 Y max_capacitance $f; done
fi
# The same two damages on an output of every other kind, in other templates and corners: a level
# shifter at VDDL 0.60 V (its greatest transition at a middle slew), flip-flops (with and without
# a clear), a pulsed latch, the pulse generator; each caught by the sanity check, and by the
# re-simulation (a flip-flop's re-simulation takes 20-30 s, with its constraint searches: one
# damage each).
# lim TEMPLATE CORNER CELL PIN RESIM: RESIM a, b or ab, the damages the re-simulation is run on.
lt2=${TEMPLATES##* }
lim() {
    local t=$1 k=$2 c=$3 pin=$4 rs=$5 p src n
    [ -d cells/$c ] || return 0
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix); k=$(tclsh sim/sim.tcl name $k)
    src=build/views/lib/${t}_$k.lib; n=${c}_${t}_$k
    local da=(min_for_max $c $pin) db=(scale $c $pin max_capacitance 2)
    [[ $rs == *a* ]] && job "liberty.fault.limits_$n.min_for_max.resim" liberty_damage caught "'$c $pin max_transition min for max ($t $k)'" "'timing +$pin max_transition.*OUTSIDE'" $src $lf/lim_a_$n.lib $p ${da[0]} ${da[*]:1}
    [[ $rs == *b* ]] && job "liberty.fault.limits_$n.max_capacitance_x2.resim" liberty_damage caught "'$c $pin max_capacitance x2 ($t $k)'" "'cap +$pin max_capacitance.*OUTSIDE'" $src $lf/lim_b_$n.lib $p ${db[0]} ${db[*]:1}
    job "liberty.fault.limits_$n.min_for_max.sanity" liberty_damage_sanity "'$c $pin max_transition min for max ($t $k) by sanity'" "'SANITY .*: FAIL .*$c/$pin max_transition'" $src $lf/lim_as_$n.lib $p ${da[0]} ${da[*]:1}
    job "liberty.fault.limits_$n.max_capacitance_x2.sanity" liberty_damage_sanity "'$c $pin max_capacitance x2 ($t $k) by sanity'" "'SANITY .*: FAIL .*$c/$pin max_capacitance'" $src $lf/lim_bs_$n.lib $p ${db[0]} ${db[*]:1}
}
lim $lt2 ss_vddl06 ls_vbuf_ntv_lh_1 X ab
lim $lt ss ls_conv_lh_1 X ab
lim $lt tt dfrtp_1 Q a
lim $lt2 ss dfxtp_1 Q b
lim $lt2 tt plat_1 Q ab
lim $lt ff pulsegen_1 P ab
# The characterizer's one "greatest" (lc::greatest in views/liberty/common.tcl, used for every
# max_transition and max_capacitance it writes): unequal inputs in every order. Damaged copies
# of the helper must be caught: the comparison turned (min for max), and the last value returned
# (a sorted list assumed, as `lindex $LOADS end` did); and a characterizer that writes a limit
# another way (its copy with max_capacitance back to `lindex $LOADS end`).
job "liberty.greatest.unit" tclsh tests/liberty_greatest.tcl
gf=build/faults/greatest
job "liberty.fault.greatest_min_for_max.unit" "mkdir -p $gf && sed '/^proc lc::greatest/,/^}/ s/\\\$v > \\\$g/\\\$v < \\\$g/' views/liberty/common.tcl > $gf/common_min.tcl && ! cmp -s views/liberty/common.tcl $gf/common_min.tcl && expect_caught 'lc::greatest returning the least' 'GREATEST: FAIL .*min and max changed places' tclsh tests/liberty_greatest.tcl $gf/common_min.tcl"
job "liberty.fault.greatest_last.unit" "mkdir -p $gf && sed '/^proc lc::greatest/,/^}/ s/return \\\$g\$/return [lindex \\\$values end]/' views/liberty/common.tcl > $gf/common_last.tcl && ! cmp -s views/liberty/common.tcl $gf/common_last.tcl && expect_caught 'lc::greatest returning the last value' 'GREATEST: FAIL' tclsh tests/liberty_greatest.tcl $gf/common_last.tcl"
job "liberty.fault.limit_not_via_greatest.unit" "rm -rf $gf/liberty && mkdir -p $gf/liberty && cp views/liberty/*.tcl $gf/liberty/ && sed -i 's/max_capacitance : \\[f7 \\[lc::greatest \\\$LOADS\\]\\]/max_capacitance : [f7 [lindex \\\$LOADS end]]/' $gf/liberty/characterize.tcl && ! cmp -s views/liberty/characterize.tcl $gf/liberty/characterize.tcl && expect_caught 'a limit written without lc::greatest' 'GREATEST: FAIL .*not lc::greatest' tclsh tests/liberty_greatest.tcl '' $gf/liberty"
# Physical bounds of every committed library (leakage >= 0, capacitance and transitions > 0)
# and each output's limits as defined (max_transition the greatest transition of its tables,
# max_capacitance the greatest load: the c-03 jobs above); a copy with one leakage made negative
# must be caught.
# Case c-05-leakage-gmin (issue 26): the leakage entries of the case's cells in the committed
# libraries (tt and ff -40 C, where ngspice's default gmin was most of a figure) against a
# simulation converged in gmin (liberty_resim.tcl what=leak: every leakage_power and
# cell_leakage_power, and its own check that a tenth of the gmin moves none); every cell of
# every library is held to the same by the resim jobs above.
if [ -d cells/dfxtp_1 ]; then
    for cn in tt_025C_1v80 ff_n40C_1v95; do
        job "liberty.c05_leakage_gmin.$lt.$cn" tclsh checks/liberty_resim.tcl views/lib/${lt}_$cn.lib build/tests/liberty/c05.$cn what=leak cells=inv_1,buf_1,inv_4,dfxtp_1
    done
    # Faults: inv_1's (tt, ff) and dfxtp_1's (tt) leakage entries as the characterizer gives them
    # at ngspice's default gmin (1e-12 S: the figures issue 26 found), put at test time into a
    # copy of the library, must be caught; the re-simulation run at that gmin must find itself
    # not converged.
    # c05 LIB CORNER CELL PATTERN: CELL's leakage entries at gmin 1e-12 in a copy of LIB
    c05() { local d=$lf/gmin12.$3.$2
        job "liberty.fault.c05_default_gmin.$3.$2.resim" "rm -rf $d && mkdir -p $d \
 && tclsh views/liberty/characterize.tcl cell $lt $3 $2 $d leak=1 gmin=1e-12 && tclsh checks/liberty_faults.tcl leakage $1 $d/damaged.lib ${lp}$3 $d/$3.lib || exit 2; \
 expect_caught '$3 $2 leakage at gmin 1e-12 by resim' '$4' tclsh checks/liberty_resim.tcl $d/damaged.lib $d/resim what=leak cells=$3"; }
    c05 $lsrc tt inv_1 'leak +leakage_power when !A .*OUTSIDE'
    c05 build/views/lib/${lt}_ff_n40C_1v95.lib ff inv_1 'leak +leakage_power when !A .*OUTSIDE'
    c05 $lsrc tt dfxtp_1 'leak +cell_leakage_power .mean of Q and CLK.*OUTSIDE'
    job "liberty.fault.c05_unconverged.resim" "expect_caught 'the re-simulation at gmin 1e-12, not converged' 'leakage_power when !A: not converged in gmin' tclsh checks/liberty_resim.tcl $lsrc build/tests/liberty/resim.unconverged what=leak cells=inv_1 gmin=1e-12"
fi
# Physical bounds of every committed library (leakage >= 0, capacitance and transitions > 0);
# a copy with one leakage made negative must be caught.
for f in views/lib/*.lib; do job "liberty.sanity.$(basename $f .lib)" tclsh checks/liberty_sanity.tcl $f; done
job "liberty.fault.negative_leakage.sanity" "mkdir -p build/faults/liberty && sed '0,/^ *cell_leakage_power : 0*[1-9.]/s/\(^ *cell_leakage_power : \)/\1-/' views/lib/ds272_tt_025C_1v80.lib > build/faults/liberty/neg_leak.lib && ! cmp -s views/lib/ds272_tt_025C_1v80.lib build/faults/liberty/neg_leak.lib && expect_caught 'negative leakage by sanity' 'SANITY .*: FAIL' tclsh checks/liberty_sanity.tcl build/faults/liberty/neg_leak.lib"
