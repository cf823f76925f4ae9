#!/usr/bin/env tclsh
# liberty_resim.tcl -- every entry type of a Liberty file against a fresh, independent simulation
# of the extracted netlists, on every run the same points (deterministic).
#
#   tclsh checks/liberty_resim.tcl LIBFILE OUTDIR ?ext=DIR? ?tol=0.10? ?seed=N? ?cells=A,B,..?
#
# The decks are written here (not by views/liberty/), one ngspice session per cell: its
# extracted netlist build/<T>/ext/<cell>_pex.spice (or ext=DIR) instanced once, every input
# driven by its own source, every point a run of that session (alter between runs), through the
# one simulation layer sim/sim.tcl (corners, netlist clean-up, trimmed model deck, runner).
# Template and corner come from the library name drawshift_<T>_<corner name>.
# What is compared, for every cell of the file (the cell's kind from its manifest):
#   - logic (combinational and level shifter; the model cells/<cell>/model.v): every timing arc
#     at the middle grid point of its tables (a point on the grid, no interpolation): cell_rise,
#     cell_fall, rise_transition, fall_transition, with the side inputs of the arc's `when` (or
#     the first that lets the input through), the input rising from DC and falling once the
#     output settled (a level shifter: each edge from DC), the output's direction from the
#     model; its timing_sense against the model; the pin's function against the model; every
#     input the model's output depends on has an arc of each sense it has. The internal_power
#     group of the arc (the same order): rise_power and fall_power at that point = energy from
#     VPWR and VDDL over the output edge less 1/2 C V^2 of the load (the characterizer's
#     convention). Each input's rise_capacitance, fall_capacitance and capacitance (their
#     mean) = charge into the pin over each edge / its swing, on its first arc at the
#     characterizer's point (slew index 2, the smallest load: a level shifter's input drives a
#     pass transistor, whose charge depends on the load).
#     Leakage: every leakage_power (by its when) and cell_leakage_power (the mean over all
#     input states) = V x I of VPWR, VPB and VDDL at the DC point of each state, at the
#     converged gmin (sim/sim.tcl LEAK_GMIN) and again at a tenth of it: a figure that moves by
#     more than 1 % (a tenth of the 10 %) and the 1 fW floor is a finding (not converged in
#     gmin), so that ngspice's convergence aid is never what is compared (issue 26).
#   - flip-flop (manifest ff) and latch (manifest latch): its ff / latch group and pins against
#     the manifest; the clock (enable) to Q arc at the middle point (eight clock edges: a 1 and
#     a 0 captured after an edge that set the opposite; non_unate), a clear arc at its middle
#     point (positive_unate); Q's internal power (the capture's energy less that of a clock
#     edge with D = Q, less 1/2 C V^2) and the clock pin's (a clock edge with D = Q); the pin
#     capacitances (CLK, D, the clear: charge over an edge, at the characterizer's point);
#     cell_leakage_power (the mean over Q = 0, 1 with the clock held low and high, the power of
#     VPWR, VPB and the held D and clear: the DC point of each held state, every node seeded
#     where a capture transient left it at 40 ns; where a DC point loses its state (a dynamic
#     node) the average 20-40 ns after the capture, reltol 1e-7; either at the converged gmin
#     and at a tenth of it, as above); and every
#     constraint table at its point(s) CPOINTS (the fastest slews), by bisection inside ngspice
#     (10 ps steps at most): setup and hold (the smallest data-to-clock resp. clock-to-data
#     time at which the edge still captures the right value with a clock-to-Q no more than
#     10 % above its value far from the edge: the kit's violation_delay_degrade_pct; a latch's:
#     Q right after the enable falls), recovery (the same for the clear's release), removal
#     (the clear released that long after the edge: the edge ignored), min_pulse_width (the
#     narrowest pulse after which Q is right, the worse of both data values; at least the
#     narrowest full-swing pulse, the ramp plus 10 ps). The search runs at the far end
#     (reference delay), at the library value less and plus its limit (both in the limit: the
#     boundary is inside), then halves the bracket (to 4 ps inside, to 2 ps over the whole
#     range where it lies outside, for the number).
#   - pulse generator (manifest pulse): both arcs from the clock's rise (the pulse's rise and
#     its end) at the middle point, the energy of one clock cycle less C V^2 on the rising arc
#     (zero on the falling one), the clock's capacitances, the leakage (mean of clock low and
#     high, DC points, converged in gmin as above).
#   - every output pin with arcs, of every kind: its limits. max_transition (the characterizer's:
#     the greatest value of the pin's transition tables) against the transition re-simulated at
#     the grid point where those tables put their greatest value (on the arc and edge that hold
#     it; all of that arc's tables and powers at that point are compared too, as at the middle
#     point); max_capacitance (the characterizer's: the greatest load it characterized) against
#     the greatest load of the pin's tables, which is where the re-simulated greatest transition
#     must lie (a transition grows with its load: a greatest transition at a smaller load is a
#     finding). The greatest is found here by a loop of its own, not by the characterizer's
#     helper lc::greatest, so that a fault there cannot hide here.
# Tolerances (of the Liberty value, each with a floor for values near zero), in TOL below:
# timing tables tol (default 10 %, floor 1 ps); pin capacitance 10 % (floor 0.01 fF); leakage
# 10 % (floor 1 fW); internal power 10 % (floor 2 % of 1/2 C V^2 of the point's load, 0.2 fJ
# least; a clock pin's 10 % of the simulated value); constraints 10 % (floor 15 ps: the
# characterizer's bisection stops below 4 ps with 20 ps steps, which alone move a boundary by
# up to 7 ps).
# seed=N adds, for every arc, a second point drawn from N (off grid: tables interpolated
# bilinearly as an STA tool does); the baseline above is the same with or without it.
# cells=A,B limits the run to those cells (for work on one cell, and the fault jobs).
# what=leak: the leakage entries alone (case c-05's jobs, cheap). gmin=G: the leakage at
# ngspice's gmin G instead of sim/sim.tcl's LEAK_GMIN (a fault job: at ngspice's default its
# own convergence check must fail).
# Prints one line per value (OUTSIDE where it fails) and "RESIM <lib>: OK (...)" or
# "RESIM <lib>: FAIL (...)"; exit 0 only if at least one cell was simulated and all agreed.
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]
proc die {msg} { puts "RESIM: ERROR $msg"; exit 2 }
proc g {x} { format %.9g $x }
if {[llength $argv] < 2} { die "usage: liberty_resim.tcl LIBFILE OUTDIR ?ext=DIR? ?tol=0.10? ?seed=N? ?cells=A,B? ?what=leak? ?gmin=G?" }
lassign $argv LIB OUT
array set OPT {seed "" ext "" tol 0.10 cells "" what "" gmin ""}
foreach a [lrange $argv 2 end] {
    if {![regexp {^(seed|ext|tol|cells|what|gmin)=(.*)$} $a -> k v]} { die "bad option $a" }
    set OPT($k) $v
}
if {$OPT(what) ni {"" leak}} { die "what=leak or nothing" }
set LEAKONLY [expr {$OPT(what) eq "leak"}]
if {$OPT(gmin) ne ""} {
    if {![string is double -strict $OPT(gmin)]} { die "gmin must be a number" }
    set sim::LEAK_GMIN $OPT(gmin)
}
if {$OPT(seed) ne "" && ![string is integer -strict $OPT(seed)]} { die "seed must be an integer" }
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
if {![file readable $LIB]} { die "cannot read $LIB" }
if {[catch {lc::lib_parse [sim::readfile $LIB]} G]} { die "$LIB: $G" }
set libname [lc::g_args $G]
if {![regexp {^drawshift_([a-z0-9]+)_(.+)$} $libname -> T cname]} { die "library name '$libname' is not drawshift_<T>_<corner name>" }
if {[catch {sim::corner_of_name $cname} CORNER]} { die "library $libname: $CORNER" }
set C [sim::corner $CORNER]
if {$OPT(ext) eq ""} { set OPT(ext) [file join $lc::ROOT build $T ext] }
set VMAP {}
foreach a [lindex $G 2] { if {[lindex $a 0] eq "voltage_map"} { dict set VMAP [lindex $a 1 0] [lindex $a 1 1] } }
if {![dict exists $VMAP VPWR] || abs([dict get $VMAP VPWR] - [dict get $C vdd]) > 1e-6} { die "voltage_map VPWR is not [dict get $C vdd] V" }
set VDD [dict get $C vdd]; set VDDL [dict get $C vddl]; set TEMP [dict get $C temp]
set SLOW [expr {[dict get $C section] eq "ss"}]
set PREFIX [lc::prefix $T]
# kind -> {relative floor} (the floor in the Liberty unit: ns, pF, nW, pJ; internal power's
# floor is set per point, 2 % of 1/2 C V^2 of its load)
set TOL [dict create timing [list $OPT(tol) 0.001] cap {0.10 1e-5} leak {0.10 1e-6} power {0.10 2e-7} constraint {0.10 0.015}]
# constraint table points checked: {related_pin slew index, constrained pin slew index}
set CPOINTS {{0 0}}
file mkdir $OUT
set OUT [file normalize $OUT]
puts "RESIM $libname: $T at $CORNER ([g $VDD] V, VDDL [g $VDDL] V, [g $TEMP] C); every arc at its middle point[expr {$OPT(seed) ne "" ? ", and one more drawn from seed $OPT(seed)" : ""}]; tolerances: timing [expr {$OPT(tol) * 100}] %, others 10 %"
if {$OPT(seed) ne ""} { expr {srand($OPT(seed))} }

# the step cap of a transient whose fastest input ramp is RAMP (s): 1/20 of it, 5 ps at most
# (delays, transitions and energies within 0.5 % of 2 ps steps on inv_1, nand3_1, xor2_1,
# mux2_1, ls_vbuf_lh_1 and dfxtp_1 at tt; 10 ps was up to 2 % off)
proc tmax_of {ramp} { expr {max(0.5e-12, min(5e-12, $ramp / 20))} }
proc pct {a b} { expr {$b != 0 ? 100.0 * ($a - $b) / abs($b) : 0} }

# ---------------------------------------------------------------- a session
# One ngspice session per cell: the DUT once, a PWL source on every input (altered per run), a
# capacitor on every output (altered per run); the runs in .control. Collected in ::S.
set NPWL 24
# a PWL value list of NPWL points: V0 from 0, each transition {T50 RAMP V} a linear ramp
# centred on T50, then held (padding points after TEND)
proc pwl {v0 trans tend} {
    set pts [list 0 $v0]; set v $v0; set tl 0
    foreach tr $trans {
        lassign $tr t r nv
        lappend pts [expr {$t - $r / 2.0}] $v [expr {$t + $r / 2.0}] $nv
        set v $nv; set tl [expr {$t + $r / 2.0}]
    }
    set k 1
    while {[llength $pts] < 2 * $::NPWL} { lappend pts [expr {max($tl, $tend) + $k * 1e-9}] $v; incr k }
    if {[llength $pts] > 2 * $::NPWL} { die "internal: PWL of [llength $trans] transitions" }
    join [lmap x $pts { g $x }]
}
proc sess_begin {sub ports ins outs work modelinc pexsim joins} {
    global S VDD VDDL TEMP
    set S [dict create sub $sub work $work ctl {}]
    set d [list "* liberty_resim.tcl: $sub, VDD [g $VDD] V, VDDL [g $VDDL] V, [g $TEMP] C" $modelinc ".include \"$pexsim\"" ".temp [g $TEMP]" ".options method=gear"]
    # supplies: one source each (ports Magic joined with a 0-ohm resistor share the first's)
    set node {VPWR vp VPB vb VDDL vl VGND 0 VNB 0}
    foreach {a b} $joins { if {[dict exists $node $a] && [dict exists $node $b]} { dict set node $b [dict get $node $a] } }
    lappend d "VP vp 0 [g $VDD]" "VB vb 0 [g $VDD]" "VL vl 0 [g $VDDL]"
    set conn {}
    foreach p $ports {
        if {[dict exists $node $p]} { lappend conn [dict get $node $p] } elseif {$p in $ins} {
            lappend conn n_$p; lappend d "V_$p n_$p 0 PWL([pwl 0 {} 1e-9])"
        } elseif {$p in $outs} { lappend conn q_$p; lappend d "C_$p q_$p 0 1f" } else { die "$sub: port $p is neither a pin nor a supply" }
    }
    lappend d "XDUT [join $conn] $sub"
    dict set S deck $d
}
# a transient run: SRCS {pin pwl ...} (every input), LOADS {pin farad ...}, MEAS lines (names
# made unique by the caller)
proc sess_tran {srcs loads tstop tmax meas} {
    global S
    set c {}
    foreach {p w} $srcs { lappend c "alter @V_$p\[pwl\] = \[ $w \]" }
    foreach {p f} $loads { lappend c "alter C_$p = [g $f]" }
    lappend c "tran 1p [g $tstop] 0 @TMAX[g $tmax]@" {*}$meas "destroy all"
    dict set S ctl [concat [dict get $S ctl] $c]
}
proc sess_raw {lines} { global S; dict set S ctl [concat [dict get $S ctl] $lines] }
# Run it; returns {name value ...} of every "name = value" (meas) and "RS name value" (echo) line.
proc sess_run {tag} {
    global S
    set work [dict get $S work]
    set deck [concat [dict get $S deck] [list ".control" "set noaskquit" "option numdgt=10"] [dict get $S ctl] [list "echo RESIM_DONE" "quit" ".endc" ".end"]]
    set deck [join $deck \n]
    # a threshold a measurement does not reach is reported as a missing value, not an error
    set allow {^Error: measure\s+\S+\s+(trig|targ|when|find)\S*\s*:.*$|^meas tran \S+ .* failed!$|out of interval}
    # ngspice now and then stops with "Timestep too small" where nothing happens: every step
    # cap times 0.9, at most twice
    foreach f {1.0 0.9 0.81} {
        set text ""; set pos 0
        foreach {m x} [regexp -all -inline -indices {@TMAX([^@]+)@} $deck] {
            append text [string range $deck $pos [expr {[lindex $m 0] - 1}]] [g [expr {[string range $deck {*}$x] * $f}]]
            set pos [expr {[lindex $m 1] + 1}]
        }
        append text [string range $deck $pos end]
        sim::writefile [file join $work $tag.spice] "$text\n"
        set fail [catch {sim::run_ngspice $work $tag.spice RESIM_DONE $allow} log]
        if {!$fail || ![string match -nocase "*timestep too small*" $log]} break
    }
    if {$fail} { return -code error $log }
    file rename -force [file join $work ngspice.log] [file join $work $tag.log]
    set R {}
    foreach l [split $log "\n"] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)(\s|$)} $l -> nm v]} { dict set R $nm $v }
        if {[regexp {^RS ([a-z0-9_]+) ([-+0-9.eE]+)\s*$} $l -> nm v]} { dict set R $nm $v }
    }
    return $R
}

# ---------------------------------------------------------------- comparisons
set NVAL 0; set NBAD 0; set COUNT {}; set BADKINDS {}
# the limit of a value LIB of KIND (FLOOR: another floor than the kind's)
proc limit {kind lib {floor ""}} {
    lassign [dict get $::TOL $kind] rel fl
    if {$floor ne ""} { set fl $floor }
    expr {max($rel * abs($lib), $fl)}
}
# compare KIND LABEL LIBVALUE SIMVALUE ?FLOOR?: one value, printed; counted.
proc compare {kind label lib sim {floor ""}} {
    global NVAL NBAD COUNT BADKINDS
    set lim [limit $kind $lib $floor]
    set ok [expr {abs($sim - $lib) <= $lim}]
    incr NVAL; dict incr COUNT $kind
    if {!$ok} { incr NBAD; dict incr BADKINDS $kind }
    puts [format "    %-11s %-40s lib %11.7f sim %11.7f (%+6.1f %%, limit %.3g)%s" $kind $label $lib $sim [pct $sim $lib] $lim [expr {$ok ? "" : " OUTSIDE"}]]
}
# a finding that is not a number (sense, function, missing arc, missing measurement)
proc finding {label} {
    global NVAL NBAD COUNT BADKINDS
    incr NVAL; incr NBAD; dict incr COUNT logic; dict incr BADKINDS logic
    puts "    logic       $label OUTSIDE"
}
# a leakage figure (nW): LIB against SIM (at LEAK_GMIN), and SIM against SIM10 (at a tenth of
# it): converged in gmin (sim::leak_converged: a tenth of the 10 %, or the 1 fW floor), or a
# finding
proc compare_leak {label lib sim sim10} {
    compare leak $label $lib $sim
    if {![sim::leak_converged $sim $sim10 {*}[dict get $::TOL leak]]} {
        finding [format "%s: not converged in gmin (%.4g pW at gmin %s, %.4g pW at %s)" $label [expr {$sim * 1e3}] [sim::leak_gmin] [expr {$sim10 * 1e3}] [sim::leak_gmin 0.1]]
    }
}
proc need {R nm what} {
    if {![dict exists $R $nm]} { return -code error "no $what ($nm): the simulation did not reach it" }
    return [dict get $R $nm]
}

# ---------------------------------------------------------------- Liberty helpers
proc pin_group {cell p} {
    foreach x [lc::g_kids $cell pin] { if {[lc::g_args $x] eq $p} { return $x } }
    return ""
}
proc tbl {grp k} {
    set t [lc::g_kids $grp $k]
    if {[llength $t] != 1} { return "" }
    lc::table [lindex $t 0]
}
# the value of table TB at index point I J (a 1-D table: J ignored)
proc tval {tb i {j 0}} {
    lassign $tb i1 i2 rows
    if {![llength $i2]} { return [lindex $rows 0 $i] }
    lindex $rows $i $j
}
proc mid {n} { expr {($n - 1) / 2} }
# the points of a 2-D table: the middle grid point, plus one drawn from the seed
proc points {tb} {
    lassign $tb i1 i2
    set pts [list [list [lindex $i1 [mid [llength $i1]]] [lindex $i2 [mid [llength $i2]]] grid]]
    if {$::OPT(seed) ne ""} {
        set x [expr {exp(log([lindex $i1 0]) + rand() * (log([lindex $i1 end]) - log([lindex $i1 0])))}]
        set y [expr {exp(log([lindex $i2 0]) + rand() * (log([lindex $i2 end]) - log([lindex $i2 0])))}]
        lappend pts [list $x $y seed]
    }
    return $pts
}
proc at {tb x y} { lc::interp2 $tb $x $y }
# "A&!B" -> {A 1 B 0}
proc when_state {w} {
    set s {}
    foreach t [split [string map {" " ""} $w] &] {
        if {$t eq ""} continue
        if {[string index $t 0] eq "!"} { dict set s [string range $t 1 end] 0 } else { dict set s $t 1 }
    }
    return $s
}

# ---------------------------------------------------------------- output limits
# The greatest value of the transition tables of output pin group OG: {timing-group edge slew
# load value} (edge rise or fall, slew and load its grid point), or "" (no table).
proc greatest_transition {og} {
    set best ""
    foreach tg [lc::g_kids $og timing] {
        foreach k {rise_transition fall_transition} {
            set tb [tbl $tg $k]
            if {$tb eq ""} continue
            lassign $tb i1 i2 rows
            foreach s $i1 row $rows {
                foreach l $i2 v $row { if {$best eq "" || $v > [lindex $best 4]} { set best [list $tg [string range $k 0 3] $s $l $v] } }
            }
        }
    }
    return $best
}
# The greatest load (index_2) of every table of output pin group OG (timing and internal power).
proc greatest_load {og} {
    set best ""
    foreach grp [concat [lc::g_kids $og timing] [lc::g_kids $og internal_power]] {
        foreach t [lindex $grp 3] {
            foreach l [lc::nums [lc::g_attr $t index_2]] { if {$best eq "" || $l > $best} { set best $l } }
        }
    }
    return $best
}
# The step cap at the point of a greatest transition (input ramp RAMP s, slew and load of the
# point, the timing groups TGS run there): 1/40 of the fastest output edge of their tables at that
# point and 1/20 of the ramp, 20 ps at most (the characterizer's cap). Those edges take 0.05-7 ns;
# with 5 ps (tmax_of) the point cost as much as all the others of a flip-flop (its windows grow
# with the load), and 20 ps moved no value of dfxtp_1, dfrtp_1, plat_1, inv_1, nor3_1 and
# ls_rcc_lh_1 at ds272 ss by more than 0.05 %.
proc tmax_lim {ramp tgs slew load} {
    set tr 1
    foreach tg $tgs {
        foreach k {rise_transition fall_transition} {
            set tb [tbl $tg $k]
            if {$tb ne ""} { set tr [expr {min($tr, [at $tb $slew $load] * 1e-9)}] }
        }
    }
    expr {max(0.5e-12, min(20e-12, $ramp / 20, $tr / 40))}
}
# Output O's limits (pin group OG) against SIM, the transition (ns) re-simulated at GT's point
# (greatest_transition); LAB names that point.
proc compare_limits {og o gt sim lab} {
    lassign $gt - edge slew load
    foreach a {max_transition max_capacitance} {
        set v [lc::g_attr $og $a]
        if {![string is double -strict $v]} { finding "$o: $a '$v' (an output with timing arcs states both limits)"; return }
    }
    compare timing "$o max_transition ($edge, greatest of its tables) $lab" [lc::g_attr $og max_transition] $sim
    set gl [greatest_load $og]
    if {$load < $gl} { finding "$o: the greatest transition of its tables lies at $load pF, not at its greatest load $gl pF (a transition grows with its load)" }
    compare cap "$o max_capacitance (the load re-simulated: the greatest of its tables)" [lc::g_attr $og max_capacitance] $load
}

# ---------------------------------------------------------------- logic cells
# window of an edge (s) for input ramp RAMP: the corner's base time (an input on VDDL below
# 0.70 V: 10x longer per 100 mV, where its delays grow alike), times FACTOR
proc window {ramp low factor} {
    global SLOW VDDL
    set w [expr {$SLOW ? 3e-9 : 2e-9}]
    if {$low && $VDDL < 0.7} { set w [expr {$w * 10 ** ((0.7 - $VDDL) / 0.1)}] }
    expr {$factor * ($w + $ramp)}
}
proc do_logic {cg cell sub} {
    global VDD VDDL OPT
    lassign [sim::verilog_cell [ds::cells::path $cell model] $cell] INS OUTS FNS
    set m [ds::cells::manifest $cell]
    set low [expr {[dict exists $m level_shifter] ? [dict get $m level_shifter lowpins] : {}}]
    set SW {}
    foreach p [concat $INS $OUTS] { dict set SW $p [expr {$p in $low ? $VDDL : $VDD}] }
    # ---- the library's pins, functions and arcs against the model
    set lins {}; set louts {}
    foreach p [lc::g_kids $cg pin] { switch -- [lc::g_attr $p direction] { input { lappend lins [lc::g_args $p] } output { lappend louts [lc::g_args $p] } } }
    if {[lsort $lins] ne [lsort $INS] || [lsort $louts] ne [lsort $OUTS]} { finding "pins: inputs {$lins} outputs {$louts}, the model has {$INS} {$OUTS}"; return {} }
    foreach p $INS {
        set rp [lc::g_attr [pin_group $cg $p] related_power_pin]
        set want [expr {$p in $low ? "VDDL" : "VPWR"}]
        if {$rp ne $want} { finding "pin $p: related_power_pin '$rp', its supply is $want" }
    }
    set arcs {}
    foreach o $OUTS {
        set og [pin_group $cg $o]; set fn [dict get $FNS $o]
        set lf [lc::g_attr $og function]
        foreach s [sim::states $INS] {
            if {[catch {sim::feval $lf $s} v] || $v != [sim::feval $fn $s]} { finding "$o: function '$lf' differs from the model's '$fn' at [lc::when_expr $s]"; break }
        }
        # the model's arcs: {input sense} for each sense the input has
        set want {}
        foreach i $INS {
            foreach s [sim::states [lsearch -all -inline -not -exact $INS $i]] {
                set f0 [sim::feval $fn [dict replace $s $i 0]]; set f1 [sim::feval $fn [dict replace $s $i 1]]
                if {$f0 != $f1} { dict set want "$i [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]" 1 }
            }
        }
        set pk {}
        foreach tg [lc::g_kids $og timing] {
            set i [lc::g_attr $tg related_pin]; set sense [lc::g_attr $tg timing_sense]; set w [lc::g_attr $tg when]
            set tt [lc::g_attr $tg timing_type combinational]
            if {$tt ne "combinational"} { finding "$i->$o: timing_type '$tt' in a combinational cell"; continue }
            if {$i ni $INS} { finding "$o: an arc from '$i', not an input"; continue }
            # the side inputs: the arc's when, or the first state that lets i through
            set others [lsearch -all -inline -not -exact $INS $i]
            if {$w ne ""} {
                set side [when_state $w]
                if {[lsort [dict keys $side]] ne [lsort $others]} { finding "$i->$o: when '$w' does not set exactly the other inputs"; continue }
                set senses [list [expr {[sim::feval $fn [dict replace $side $i 1]] - [sim::feval $fn [dict replace $side $i 0]]}]]
            } else {
                set side ""; set senses {}
                foreach s [sim::states $others] {
                    set dv [expr {[sim::feval $fn [dict replace $s $i 1]] - [sim::feval $fn [dict replace $s $i 0]]}]
                    if {$dv == 0} continue
                    if {$side eq ""} { set side $s }
                    if {$dv ni $senses} { lappend senses $dv }
                }
            }
            if {$senses eq {0} || ![llength $senses]} { finding "$i->$o: the output does not depend on $i [expr {$w ne "" ? "when $w" : ""}]"; continue }
            if {[llength $senses] > 1} { finding "$i->$o: $sense without when, but the model is not unate in $i"; continue }
            set msense [expr {[lindex $senses 0] > 0 ? "positive_unate" : "negative_unate"}]
            if {$sense ne $msense} { finding "$i->$o [expr {$w ne "" ? "when $w" : ""}]: timing_sense '$sense', the model gives $msense" }
            dict unset want "$i $msense"
            # the internal_power group of the arc: the k-th of this related pin
            dict incr pk $i; set k [dict get $pk $i]
            set ip [lmap x [lc::g_kids $og internal_power] { expr {[lc::g_attr $x related_pin] eq $i ? $x : [continue]} }]
            lappend arcs [list $o $i $msense $side $tg [lindex $ip [expr {$k - 1}]] $w]
        }
        foreach k [dict keys $want] { finding "$o: no arc [lindex $k 0] -> $o [lindex $k 1] (the model has one)" }
    }
    return [list $INS $OUTS $FNS $SW $arcs $low]
}

# The session of a logic cell (or a pulse generator: PULSE {clock out}); returns nothing,
# compares as it goes.
proc run_logic {cg cell sub pex work} {
    global VDD VDDL TEMP C
    set r [do_logic $cg $cell $sub]
    if {![llength $r]} return
    lassign $r INS OUTS FNS SW ARCS low
    set LS [expr {[llength $low] > 0}]
    lassign [netlist $pex $sub $work] ports joins inc
    # ---- leakage: the DC point of every input state (leak_points)
    set states [sim::states $INS]
    set lstates {}
    foreach s $states k [lseq [llength $states]] {
        lappend lstates [dict create key s$k pins [dict map {p v} $s { expr {$v * [dict get $SW $p]} }] count {} outs $OUTS seed {}]
    }
    if {[catch {leak_points $work $sub $ports $joins $inc $lstates} LR]} { finding "leakage DC points: $LR"; set LR {} }
    sess_begin $sub $ports $INS $OUTS $work $inc [file join $work pex_sim.spice] $joins
    # ---- every arc at its points, in the characterizer's convention (views/liberty/
    # characterize.tcl): the input rises at T1 and falls at T2 = T1 + W, the output settles
    # before each next edge; a level shifter's two edges each from the DC state (two runs).
    set plan {}; set capkey {}
    set T1 0.1e-9
    # leak only: no arc
    if {$::LEAKONLY} { set ARCS {} }
    foreach a $ARCS ai [lseq [llength $ARCS]] {
        lassign $a o i sense side tg ip
        set tb [tbl $tg cell_rise]
        if {$tb eq ""} { finding "$i->$o: no single cell_rise table"; continue }
        set pts [points $tb]
        foreach pt $pts pi [lseq [llength $pts]] {
            lassign $pt slew load where
            foreach mode [expr {$LS ? {r f} : {rf}}] { lappend plan [list a${ai}_$pi $a $slew $load $mode $where] }
        }
        # the input's capacitance: on its first arc, at the characterizer's point (slew index
        # 2, the smallest load): an input that drives diffusion (a level shifter's pass
        # transistor) takes a charge that depends on the load
        if {![dict exists $capkey $i]} {
            dict set capkey $i c$ai
            lassign $tb i1 i2
            foreach mode [expr {$LS ? {r f} : {rf}}] { lappend plan [list c$ai $a [lindex $i1 [expr {min(2, [llength $i1] - 1)}]] [lindex $i2 0] $mode cap] }
        }
    }
    # each output's limits: the arc and point of its tables' greatest transition (a point of its own;
    # none when only the leakage is asked for)
    set LIM {}
    foreach o [expr {$::LEAKONLY ? {} : $OUTS}] {
        set gt [greatest_transition [pin_group $cg $o]]
        if {$gt eq ""} continue
        set ai [lsearch -exact [lmap a $ARCS { lindex $a 4 }] [lindex $gt 0]]
        if {$ai < 0} { finding "$o: its greatest transition is in a timing group not checked as an arc"; continue }
        dict set LIM x$ai $gt
        foreach mode [expr {$LS ? {r f} : {rf}}] { lappend plan [list x$ai [lindex $ARCS $ai] [lindex $gt 2] [lindex $gt 3] $mode max] }
    }
    set factor {}
    foreach p $plan { dict set factor [lindex $p 0] 1 }
    set R {}; set redo {}
    for {set pass 0} {1} {incr pass} {
        if {$pass} { sess_begin $sub $ports $INS $OUTS $work $inc [file join $work pex_sim.spice] $joins }
        foreach p $plan {
            lassign $p key a slew load mode where
            if {$pass && ![dict exists $redo $key]} continue
            lassign $a o i sense side
            set vin [dict get $SW $i]; set vout [dict get $SW $o]
            set ramp [expr {$slew * 1e-9 / 0.6}]
            set W [window $ramp [expr {$i in $low}] [dict get $factor $key]]
            set T2 [expr {$T1 + $W}]; set T3 [expr {$T2 + $W}]
            # the edges of the input and the windows {edge from to} measured
            switch -- $mode {
                rf { set v0 0; set tr [list [list [expr {$T1 + $ramp / 2}] $ramp $vin] [list [expr {$T2 + $ramp / 2}] $ramp 0]]; set wins [list r $T1 $T2 f $T2 $T3] }
                r  { set v0 0; set tr [list [list [expr {$T1 + $ramp / 2}] $ramp $vin]]; set wins [list r $T1 $T2] }
                f  { set v0 $vin; set tr [list [list [expr {$T1 + $ramp / 2}] $ramp 0]]; set wins [list f $T1 $T2] }
            }
            set tstop [lindex $wins end]
            set srcs {}
            foreach q $INS {
                if {$q eq $i} { lappend srcs $q [pwl $v0 $tr $tstop] } else { lappend srcs $q [pwl [expr {[dict get $side $q] * [dict get $SW $q]}] {} $tstop] }
            }
            set loads {}
            foreach q $OUTS { lappend loads $q [expr {$q eq $o ? $load * 1e-12 : 1e-15}] }
            set lo [g [expr {0.2 * $vout}]]; set hi [g [expr {0.8 * $vout}]]
            set meas {}
            foreach {e ta tb} $wins {
                set orise [expr {($e eq "r") == ($sense eq "positive_unate")}]
                set din [expr {$e eq "r" ? "rise" : "fall"}]; set dout [expr {$orise ? "rise" : "fall"}]
                set n $key$e; set td [g [expr {$ta - 1e-12}]]; set te [g [expr {$tb - 1e-12}]]
                lappend meas "meas tran ${n}_d trig v(n_$i) val=[g [expr {$vin / 2}]] $din=1 td=$td targ v(q_$o) val=[g [expr {$vout / 2}]] $dout=1 td=$td" \
                             "meas tran ${n}_t trig v(q_$o) val=[expr {$orise ? $lo : $hi}] $dout=1 td=$td targ v(q_$o) val=[expr {$orise ? $hi : $lo}] $dout=1 td=$td" \
                             "meas tran ${n}_ep integ i(VP) from=$td to=$te" "meas tran ${n}_el integ i(VL) from=$td to=$te" \
                             "meas tran ${n}_qi integ i(V_$i) from=$td to=$te" "meas tran ${n}_ve find v(q_$o) at=$te"
            }
            sess_tran $srcs $loads $tstop [expr {$where eq "max" ? [tmax_lim $ramp [list [lindex $a 4]] $slew $load] : [tmax_of $ramp]}] $meas
        }
        set R [dict merge $R [sess_run logic$pass]]
        # an output not settled within 1 % of its rail before the next edge: again with twice the window
        set redo {}
        foreach p $plan {
            lassign $p key a slew load mode
            if {$pass && [dict get $factor $key] != 2 ** $pass} continue
            lassign $a o i sense
            set vout [dict get $SW $o]
            foreach e [expr {$mode eq "rf" ? {r f} : $mode}] {
                set want [expr {($e eq "r") == ($sense eq "positive_unate") ? $vout : 0}]
                if {![dict exists $R $key${e}_ve] || abs([dict get $R $key${e}_ve] - $want) > 0.01 * $vout} { dict set redo $key 1; dict set factor $key [expr {2 ** ($pass + 1)}] }
            }
        }
        if {![dict size $redo]} break
        # three doublings, as the characterizer allows: the greatest transitions' points at
        # 1.20 V (up to 7 ns) settle only in 8 windows; a longer first window would change a level
        # shifter's energy (its supply current creeps on), which the characterizer integrates
        # over the same windows
        if {$pass == 3} { finding "outputs not settled after three doublings of the window: [dict keys $redo]"; break }
    }
    # ---- leakage
    set lk {}; set lk10 {}
    foreach s $states k [lseq [llength $states]] {
        if {[catch {need $LR s${k}_p "leakage at [lc::when_expr $s]"} v]} { finding $v; return }
        if {[catch {need $LR s${k}_p10 "leakage at [lc::when_expr $s], gmin / 10"} v10]} { finding $v10; return }
        dict set lk [lc::when_expr $s] [expr {$v * 1e9}]; dict set lk10 [lc::when_expr $s] [expr {$v10 * 1e9}]
        foreach o $OUTS {
            set want [expr {[sim::feval [dict get $FNS $o] $s] * [dict get $SW $o]}]
            set vo [need $LR s${k}_[string tolower $o] "DC $o"]
            if {abs($vo - $want) > 0.1 * [dict get $SW $o]} { finding "DC $o at [lc::when_expr $s]: [g $vo] V, the model gives $want V" }
        }
    }
    foreach lg [lc::g_kids $cg leakage_power] {
        set w [lc::g_attr $lg when]
        set s [when_state $w]
        if {[lsort [dict keys $s]] ne [lsort $INS]} { finding "leakage_power when '$w' is not a state of all inputs"; continue }
        set sk [lc::when_expr [dict merge [lindex $states 0] $s]]
        compare_leak "leakage_power when $w" [lc::g_attr $lg value] [dict get $lk $sk] [dict get $lk10 $sk]
    }
    set mean [expr {[tcl::mathop::+ {*}[dict values $lk]] / [dict size $lk]}]
    set mean10 [expr {[tcl::mathop::+ {*}[dict values $lk10]] / [dict size $lk10]}]
    compare_leak "cell_leakage_power (mean of [dict size $lk])" [lc::g_attr $cg cell_leakage_power] $mean $mean10
    if {[llength $INS] && [llength [lc::g_kids $cg leakage_power]] != [llength $states]} { finding "[llength [lc::g_kids $cg leakage_power]] leakage_power groups for [llength $states] input states" }
    # ---- arcs
    set capdone {}; set seen {}
    foreach p $plan {
        lassign $p key a slew load mode where
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        lassign $a o i sense side tg ip w
        set vin [dict get $SW $i]; set vout [dict get $SW $o]
        set pos [expr {$sense eq "positive_unate"}]
        # the window where the output rises and where it falls
        set ur $key[expr {$pos ? "r" : "f"}]; set uf $key[expr {$pos ? "f" : "r"}]
        set lab "$i->$o[expr {$w ne "" ? " ($w)" : ""}] [format "%s %.4f ns %.5f pF" $where $slew $load]"
        if {$where eq "max"} {
            set u [expr {[lindex [dict get $LIM $key] 1] eq "rise" ? $ur : $uf}]
            if {[catch {need $R ${u}_t "the greatest transition of $o"} v]} { finding $v } else { compare_limits [pin_group $cg $o] $o [dict get $LIM $key] [expr {$v * 1e9}] "$i->$o[expr {$w ne "" ? " ($w)" : ""}] [format "%.4f ns %.5f pF" $slew $load]" }
        }
        if {$where ne "cap"} {
        foreach {k u q} [list cell_rise $ur d cell_fall $uf d rise_transition $ur t fall_transition $uf t] {
            set tb [tbl $tg $k]
            if {$tb eq ""} { finding "$lab: no single $k table"; continue }
            if {[catch {need $R ${u}_$q "$k of $lab"} v]} { finding $v; continue }
            compare timing "$k $lab" [at $tb $slew $load] [expr {$v * 1e9}]
        }
        # internal power of the arc's output edges
        if {$ip eq ""} { finding "$lab: no internal_power group" } else {
            set half [expr {0.5 * $load * 1e-12 * $vout * $vout}]
            foreach {k u} [list rise_power $ur fall_power $uf] {
                set tb [tbl $ip $k]
                if {$tb eq ""} { finding "$lab: no single $k table"; continue }
                set e [expr {(-$::VDD * [need $R ${u}_ep ep] - $::VDDL * [need $R ${u}_el el] - $half) * 1e12}]
                compare power "$k $lab" [at $tb $slew $load] $e [expr {max(2e-7, 0.02 * $half * 1e12)}]
            }
        }
        }
        # pin capacitance: charge over each edge / the swing
        if {$where eq "cap"} {
            dict set capdone $i 1
            set pg [pin_group $cg $i]
            set cr [expr {abs([need $R ${key}r_qi "charge of $i"]) / $vin * 1e12}]; set cf [expr {abs([need $R ${key}f_qi "charge of $i"]) / $vin * 1e12}]
            foreach {k v} [list rise_capacitance $cr fall_capacitance $cf capacitance [expr {($cr + $cf) / 2}]] {
                compare cap "$i $k" [lc::g_attr $pg $k] $v
            }
        }
    }
    if {!$::LEAKONLY} { foreach i $INS { if {![dict exists $capdone $i]} { finding "$i: no arc to measure its capacitance with" } } }
}
proc lseq {n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o $i }; return $o }
# Leakage DC points: a deck of its own, the cell once (an output loaded by nothing), every
# input and supply on a DC source, each state solved by sim::leak_dc at LEAK_GMIN and at a tenth
# of it. STATES: dicts of key, pins {input volts}, count (inputs whose power counts besides the
# supplies'), outs (outputs to report), seed {node volts}: .nodeset on an output port or an
# internal net (a stored state picked). Returns {KEY_p W KEY_p10 W KEY_<output> V KEY_n<i> V ..}
# (at LEAK_GMIN; n<i>: the i-th seed).
proc leak_points {work sub ports joins inc states} {
    global VDD VDDL TEMP
    set d [list "* liberty_resim.tcl: $sub, leakage DC points" $inc ".include \"[file join $work pex_sim.spice]\"" ".temp [g $TEMP]"]
    set node [dict create VPWR vp VPB vb VDDL vl VGND 0 VNB 0]
    foreach {a b} $joins { if {[dict exists $node $a] && [dict exists $node $b]} { dict set node $b [dict get $node $a] } }
    lappend d "VP vp 0 DC [g $VDD]" "VB vb 0 DC [g $VDD]"
    set terms [list VP vp VB vb]
    if {"VDDL" in $ports} { lappend d "VL vl 0 DC [g $VDDL]"; lappend terms VL vl }
    set ins [dict keys [dict get [lindex $states 0] pins]]
    set count [dict get [lindex $states 0] count]
    set conn {}
    foreach p $ports {
        if {$p in $ins} { dict set node $p n_$p; lappend d "V_$p n_$p 0 DC 0"; if {$p in $count} { lappend terms V_$p n_$p } }
        if {![dict exists $node $p]} { dict set node $p q_$p }
        lappend conn [dict get $node $p]
    }
    lappend d "XDUT [join $conn] $sub"
    # the power of the supplies and the counted inputs: V x I of each source
    set meas [list p "-([join [lmap {src n} $terms { string cat "v($n)*i($src)" }] { + }])"]
    foreach o [dict get [lindex $states 0] outs] { lappend meas [string tolower $o] "v(q_$o)" }
    set lstates {}
    foreach st $states {
        set set {}
        dict for {p v} [dict get $st pins] { dict set set V_$p [g $v] }
        set seed {}; set i 0
        dict for {n v} [dict get $st seed] {
            set at [expr {[dict exists $node $n] ? [dict get $node $n] : "xdut.$n"}]
            dict set seed $at [g $v]
            lappend meas n$i "v($at)"; incr i
        }
        lappend lstates [dict create key [dict get $st key] set $set seed $seed]
    }
    set R [sim::leak_dc $work leak_dc $d $lstates [lsort -unique -stride 2 $meas] {1 0.1}]
    set out {}
    dict for {k ms} [dict get $R 1] { dict for {m v} $ms { dict set out ${k}_$m $v } }
    dict for {k ms} [dict get $R 0.1] { dict set out ${k}_p10 [dict get $ms p] }
    return $out
}
# The extracted netlist PEX of SUB written to WORK/pex_sim.spice (no 0-ohm joins), and the
# model deck of its devices: {ports joins include-line} (a device outside the kit's continuous
# models: the full lib).
proc netlist {pex sub work} {
    global C
    set text [sim::spice_clean [sim::readfile $pex]]
    lassign [sim::drop_zero_ohm $text] text joins
    lassign [sim::subckt_info $text $sub] ports devs
    sim::writefile [file join $work pex_sim.spice] $text
    if {[catch {sim::trimmed_deck [dict get $C section] $devs [file join $work models_trim.spice]} inc]} {
        sim::spiceinit $work
        set inc ".lib \"[sim::kit_lib]\" [dict get $C section]"
    }
    return [list $ports $joins $inc]
}

# ---------------------------------------------------------------- sequential cells
# The timing group of pin group PG of TYPE (and related pin REL), or "".
proc tgroup {pg type {rel ""}} {
    if {$pg eq ""} { return "" }
    foreach t [lc::g_kids $pg timing] {
        if {[lc::g_attr $t timing_type] eq $type && ($rel eq "" || [lc::g_attr $t related_pin] eq $rel)} { return $t }
    }
    return ""
}
# A PWL value list (NPWL points) whose transition times may depend on the search variable
# XVAR: each transition {T RAMP V}, T a number or {A B} (= A + B x). Returns {lets values}:
# `let PFX_tN = ...` lines and the list with $&PFX_tN in place of those times.
proc pwl_x {v0 trans tend pfx xvar} {
    set lets {}; set pts [list 0 $v0]; set v $v0; set tl 0; set n 0
    foreach tr $trans {
        lassign $tr t r nv
        if {[llength $t] == 2} {
            lassign $t a b
            foreach s {-1 1} val [list $v $nv] {
                lappend lets "let ${pfx}_t$n = [g [expr {$a + $s * $r / 2.0}]] + [g $b] * $xvar"
                lappend pts "\$&${pfx}_t$n" $val; incr n
            }
        } else {
            lappend pts [g [expr {$t - $r / 2.0}]] $v [g [expr {$t + $r / 2.0}]] $nv
            set tl [expr {$t + $r / 2.0}]
        }
        set v $nv
    }
    set k 1
    while {[llength $pts] < 2 * $::NPWL} { lappend pts [g [expr {max($tl, $tend) + $k * 1e-9}]] $v; incr k }
    return [list $lets [join $pts]]
}

# One constraint search of a flip-flop or latch (CTX: its pins), KIND at polarity POL with the
# related pin's slew SREL and the constrained pin's SCON (ns): a dict of
#   lo hi    the range of x (s): the check must fail at lo and pass at hi (pulse widths: may
#            pass at lo, the narrowest full-swing pulse, which is then the value)
#   R1       the related edge (its 50 % point), tstop, tmax
#   srcs     {pin v0 transitions} with times {A B} = A + B x where they move with x
#   want     Q's value at the end; crit: delay (Q crossed 50 % by R1 + 1.1 x the reference
#            delay, taken at x = hi), end (Q right at the end), removal (Q never crossed 50 %)
proc search_def {ctx kind pol srel scon} {
    global VDD SLOW
    dict with ctx {}
    set rc [expr {$srel * 1e-9 / 0.6}]; set rd [expr {$scon * 1e-9 / 0.6}]
    if {$kind in {mpw_high mpw_low}} { set rd 30e-12 }
    if {$kind eq "mpw_clear"} { set rd $rc; set rc 30e-12 }
    set m [expr {max($rc, $rd)}]
    set W [expr {($SLOW ? 2.5e-9 : 1.5e-9) + 4 * $m}]
    set T0 [expr {0.2e-9 + $rc}]
    set R1 [expr {$T0 + ($kind in {setup_f hold_f} ? 3 : 2) * $W}]
    set tstop [expr {$R1 + $W}]
    # v1: the value the edge at R1 must leave in Q; v0 the one before
    set v1 [expr {($pol eq "rise") != ($kind in {hold hold_f}) ? $VDD : 0}]; set v0 [expr {$VDD - $v1}]
    set lo [expr {-(0.8e-9 + $rc + $rd)}]; set hi [expr {1.0e-9 + $rc + $rd}]
    set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0] [list $R1 $rc $VDD]]
    set clr [list $VDD {}]; set crit delay; set want $v1
    switch -- $kind {
        setup { set d [list $v0 [list [list [list $R1 -1] $rd $v1]]] }
        hold  { set d [list $v0 [list [list [expr {$T0 + 1.25 * $W}] $rd $v1] [list [list $R1 1] $rd $v0]]] }
        recovery { set d [list $VDD {}]; set want $VDD; set clr [list 0 [list [list [list $R1 -1] $rd $VDD]]] }
        removal  { set d [list $VDD {}]; set want 0; set crit removal; set clr [list 0 [list [list [list $R1 1] $rd $VDD]]] }
        mpw_high {
            set d [list $v0 [list [list [expr {$T0 + 1.25 * $W}] $rd $v1]]]; set crit end
            lappend clk [list [list $R1 1] $rc 0]; set lo [expr {$rc + 10e-12}]; set hi [expr {1.0e-9 + $rc}]
        }
        mpw_low {
            set d [list $v0 [list [list [expr {$T0 + 0.5 * $W}] $rd $v1]]]; set crit end
            set clk [list [list $T0 $rc $VDD] [list [list $R1 -1] $rc 0] [list $R1 $rc $VDD]]; set lo [expr {$rc + 10e-12}]; set hi [expr {1.0e-9 + $rc}]
        }
        mpw_clear {
            set d [list $VDD {}]; set want 0; set crit end; set clk [lrange $clk 0 1]
            set clr [list $VDD [list [list $R1 $rd 0] [list [list $R1 1] $rd $VDD]]]; set lo [expr {$rd + 10e-12}]; set hi [expr {1.0e-9 + $rd}]
        }
        setup_f - hold_f {
            # the enable: open at T0 (captures v0), and from R1 - W to R1 (the related edge)
            set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0] [list [expr {$R1 - $W}] $rc $VDD] [list $R1 $rc 0]]
            set crit end
            if {$kind eq "setup_f"} { set d [list $v0 [list [list [list $R1 -1] $rd $v1]]] } \
            else { set d [list $v0 [list [list [expr {$T0 + 1.5 * $W}] $rd $v1] [list [list $R1 1] $rd $v0]]] }
        }
    }
    set srcs [list $CLK 0 $clk $D {*}$d]
    if {$CLR ne ""} { lappend srcs $CLR {*}$clr }
    # 10 ps steps at most: with 50 ps (the characterizer's) dfxtp_1's hold at tt came out 15 ps
    # lower, with 20 ps 5 ps; 10, 4, 2 and 0.5 ps agree within 1 ps
    dict create lo $lo hi $hi R1 $R1 tstop $tstop tmax 10e-12 srcs $srcs want $want crit $crit rc $rc load [dict get $ctx LOAD]
}
# The control lines of one search (prefix P) of a library value LIB with limit LIM (s): a
# reference run at x = hi (its delay and Q); runs at A = LIB - LIM and B = LIB + LIM (within
# [lo, hi]); if the boundary lies between them (A fails, B passes), halvings of [A, B],
# else of [lo, hi] (the number for the report), each down to < 1 ps, hi always a passing x.
# Prints RS P_ref (reference delay), P_refe (Q there), P_pa, P_pb (1 if A, B pass), P_val.
proc search_lines {ctx P kind pol srel scon lib lim} {
    global VDD
    set s [search_def $ctx $kind $pol $srel $scon]
    dict with s {}
    set q q_[dict get $ctx Q]; set vh [g [expr {$VDD / 2}]]
    set A [expr {max($lo, $lib - $lim)}]; set B [expr {min($hi, $lib + $lim)}]
    if {$B <= $A} { set B [expr {$A + 1e-12}] }
    # inside [A, B] the number only: to 4 ps; outside, over the whole range to 2 ps
    set nab [expr {max(0, int(ceil(log(($B - $A) / 4e-12) / log(2))))}]; set nfull [expr {int(ceil(log(($hi - $lo) / 2e-12) / log(2)))}]
    # vectors made before the first run live in the const plot: they outlive `destroy all`
    set L [list "* search $P: $kind $pol, slews $srel $scon ns, library [g $lib] s, limit [g $lim] s" "let ${P}_x = [g $hi]" \
                "let ${P}_lo = [g $A]" "let ${P}_hi = [g $B]" "let ${P}_n = 0" "let ${P}_nmax = $nab" "let ${P}_tq = -1" \
                "let ${P}_dref = 0" "let ${P}_chk = 0" "let ${P}_pa = 0" "let ${P}_pb = 0" "alter C_[dict get $ctx Q] = [g $load]"]
    set lets {}; set alters {}
    foreach {pin v0 tr} $srcs {
        lassign [pwl_x $v0 $tr $tstop ${P}_[string tolower $pin] ${P}_x] l w
        lappend lets {*}$l
        lappend alters "alter @V_$pin\[pwl\] = \[ $w \]"
    }
    # every time variable exists before the first run (the const plot)
    lappend L {*}[lmap x $lets { regsub {= .*$} $x "= 0" }]
    set run [concat $lets $alters [list "tran 1p [g $tstop] 0 @TMAX[g $tmax]@"]]
    set te [g [expr {$tstop - 1e-12}]]
    set dir [expr {$want > 0 ? "rise" : "fall"}]
    set vend [expr {$want > 0 ? "${P}_ve gt [g [expr {0.9 * $VDD}]]" : "${P}_ve lt [g [expr {0.1 * $VDD}]]"}]
    switch -- $crit {
        delay   { set m [list "meas tran ${P}_vq find v($q) at=\$&${P}_chk" "meas tran ${P}_ve find v($q) at=$te"]
                  set cond "(${P}_vq [expr {$want > 0 ? "gt" : "lt"}] $vh) and ($vend)" }
        end     { set m [list "meas tran ${P}_ve find v($q) at=$te"]; set cond "$vend" }
        removal { set m [list "meas tran ${P}_vm max v($q) from=[g [expr {$R1 - $rc}]] to=$te" "meas tran ${P}_ve find v($q) at=$te"]
                  set cond "(${P}_vm lt $vh) and ($vend)" }
    }
    # the reference at hi: the delay far from the edge (the delay criterion only)
    if {$crit eq "delay"} {
        lappend L {*}$run "meas tran ${P}_tq when v($q)=$vh $dir=1 td=[g [expr {$R1 - $rc}]]" "meas tran ${P}_ve find v($q) at=$te" \
            "let ${P}_dref = ${P}_tq - [g $R1]" "let ${P}_chk = [g $R1] + ${P}_dref + 0.1 * abs(${P}_dref)" \
            "echo RS ${P}_ref \$&${P}_dref" "echo RS ${P}_refe \$&${P}_ve" "destroy all"
    }
    # A and B
    foreach {v x} [list pa $A pb $B] {
        lappend L "let ${P}_x = [g $x]" {*}$run {*}$m "if $cond" "let ${P}_$v = 1" "end" "echo RS ${P}_$v \$&${P}_$v" "destroy all"
    }
    # outside [A, B]: the whole range (a pulse width that passes at the narrowest pulse: that is its value)
    lappend L "if (${P}_pa eq 1) or (${P}_pb eq 0)" "let ${P}_lo = [g $lo]" "let ${P}_hi = [g $hi]" "let ${P}_nmax = $nfull" "end"
    if {$A == $lo} { lappend L "if ${P}_pa eq 1" "let ${P}_hi = [g $lo]" "let ${P}_nmax = 0" "end" }
    lappend L "while ${P}_n lt ${P}_nmax" "let ${P}_x = (${P}_lo + ${P}_hi) / 2" {*}$run {*}$m \
        "if $cond" "let ${P}_hi = ${P}_x" "else" "let ${P}_lo = ${P}_x" "end" "destroy all" "let ${P}_n = ${P}_n + 1" "end" \
        "echo RS ${P}_val \$&${P}_hi"
    return $L
}

# The searches a cell's library states: {kind pol i j srel scon libvalue label}; a constraint
# the manifest's kind implies but the library lacks is a finding.
proc seq_searches {cg kind ctx ckg dg clrg} {
    global CPOINTS
    dict with ctx {}
    set S {}
    set groups [expr {$kind eq "ff" ? [list $dg setup_rising setup $CLK $dg hold_rising hold $CLK] : [list $dg setup_falling setup_f $CLK $dg hold_falling hold_f $CLK]}]
    if {$CLR ne ""} { lappend groups $clrg recovery_rising recovery $CLK $clrg removal_rising removal $CLK }
    lappend groups $ckg min_pulse_width mpw $CLK
    if {$CLR ne ""} { lappend groups $clrg min_pulse_width mpw_clear $CLR }
    foreach {pg tt k rel} $groups {
        set t [tgroup $pg $tt $rel]
        if {$t eq ""} { finding "[lc::g_args $pg]: no $tt group related to $rel"; continue }
        set pols [expr {$k in {recovery removal} ? {rise} : ($k eq "mpw_clear" ? {fall} : {rise fall})}]
        foreach pol $pols {
            set tb [tbl $t ${pol}_constraint]
            if {$tb eq ""} {
                # a latch states its enable's high pulse only
                if {!($k eq "mpw" && $pol eq "fall" && $kind eq "latch")} { finding "[lc::g_args $pg] $tt: no ${pol}_constraint" }
                continue
            }
            lassign $tb i1 i2
            set kk [expr {$k eq "mpw" ? ($pol eq "rise" ? "mpw_high" : "mpw_low") : $k}]
            set pts [expr {[llength $i2] ? $CPOINTS : [lsort -unique [lmap p $CPOINTS { list [lindex $p 0] 0 }]]}]
            foreach p $pts {
                lassign $p i j
                set lab "[lc::g_args $pg] $tt ${pol}_constraint \[$i[expr {[llength $i2] ? ",$j" : ""}]\]"
                set lib [tval $tb $i $j]
                set srel [lindex $i1 $i]; set scon [expr {[llength $i2] ? [lindex $i2 $j] : 0.01}]
                # a pulse width: the worse of both data values (the clear's: Q = 1 only)
                if {$kk in {mpw_high mpw_low}} {
                    foreach dp {rise fall} { lappend S [list $kk $dp $i $j $srel $scon $lib $lab] }
                } else { lappend S [list $kk $pol $i $j $srel $scon $lib $lab] }
            }
        }
    }
    return $S
}

# 50, 20 and 80 % of VDD; the window of an edge into Q with ramp RAMP and load LOAD (pF),
# FACTOR x (Q settles within 1 % in about 40 ns/pF at tt, 60 at ss)
proc levels {} { lmap f {0.5 0.2 0.8} { g [expr {$f * $::VDD}] } }
proc qwindow {factor ramp load} { expr {$factor * (($::SLOW ? 3e-9 : 2e-9) + 2 * $ramp + ($::SLOW ? 60e-9 : 40e-9) * $load)} }
# Clock-to-Q run of point PT {slew load where} (key K, window factor F): eight clock edges at
# T0 + e W: 0 sets Q = 0, 2 captures a 1 (D rose at 1.5 W), 4 a 0 (D fell at 3.5 W), 6 and 7
# with D = Q (the clock's own energy). A latch's enable the same: open from each even edge.
proc c2q_run {ctx K pt F} {
    global VDD
    dict with ctx {}
    lassign $pt slew load
    lassign [levels] vh lo hi
    set rc [expr {$slew * 1e-9 / 0.6}]; set rd 30e-12
    set W [qwindow $F $rc $load]
    set T0 [expr {0.2e-9 + $rc}]; set tstop [expr {$T0 + 8 * $W}]; set h [expr {$rc / 2 + 1e-12}]
    set clk [lmap e {0 1 2 3 4 5 6 7} { list [expr {$T0 + $e * $W}] $rc [expr {$e % 2 ? 0 : $VDD}] }]
    set srcs [list $CLK [pwl 0 $clk $tstop] $D [pwl 0 [list [list [expr {$T0 + 1.5 * $W}] $rd $VDD] [list [expr {$T0 + 3.5 * $W}] $rd 0]] $tstop]]
    if {$CLR ne ""} { lappend srcs $CLR [pwl $VDD {} $tstop] }
    set q q_$Q
    set M {}
    foreach {dir e} {rise 2 fall 4} {
        set te [g [expr {$T0 + $e * $W - $h}]]
        lappend M "meas tran ${K}_d$dir trig v(n_$CLK) val=$vh rise=1 td=$te targ v($q) val=$vh $dir=1 td=$te" \
                  "meas tran ${K}_t$dir trig v($q) val=[expr {$dir eq "rise" ? $lo : $hi}] $dir=1 td=$te targ v($q) val=[expr {$dir eq "rise" ? $hi : $lo}] $dir=1 td=$te"
    }
    # settled before the next capture; energy and clock charge per window (edge - h, + W)
    lappend M "meas tran ${K}_v3 find v($q) at=[g [expr {$T0 + 3 * $W - $h - 1e-12}]]" "meas tran ${K}_v5 find v($q) at=[g [expr {$T0 + 5 * $W - $h - 1e-12}]]"
    foreach {w e} {a 2 c 4 e 6 f 7} {
        set ta [expr {$T0 + $e * $W - $h}]; set tb [expr {$ta + $W - 2e-12}]
        lappend M "meas tran ${K}_p$w integ i(VP) from=[g $ta] to=[g $tb]" "meas tran ${K}_k$w integ i(V_$CLK) from=[g $ta] to=[g $tb]"
    }
    foreach {w e} {r 1.5 f 3.5} {
        set ta [expr {$T0 + $e * $W - $rd / 2 - 1e-12}]
        lappend M "meas tran ${K}_q$w integ i(V_$D) from=[g $ta] to=[g [expr {$ta + $W / 2}]]"
    }
    sess_tran $srcs [list $Q [expr {$load * 1e-12}]] $tstop [expr {[lindex $pt 2] eq "max" ? [tmax_lim $rc [list [dict get $ctx ARC]] $slew $load] : [tmax_of $rc]}] $M
}
# Clear run: Q = 1 (captured at T0), the clear falls at T0 + W (slew of the point), rises at T0 + 2 W.
proc clear_run {ctx K pt F} {
    global VDD
    dict with ctx {}
    lassign $pt slew load
    lassign [levels] vh lo hi
    set rr [expr {$slew * 1e-9 / 0.6}]; set rc 30e-12
    set W [qwindow $F $rr $load]
    set T0 0.2e-9; set tstop [expr {$T0 + 3 * $W}]
    set srcs [list $CLK [pwl 0 [list [list $T0 $rc $VDD] [list [expr {$T0 + 0.5 * $W}] $rc 0]] $tstop] $D [pwl $VDD {} $tstop] \
                   $CLR [pwl $VDD [list [list [expr {$T0 + $W}] $rr 0] [list [expr {$T0 + 2 * $W}] $rr $VDD]] $tstop]]
    set q q_$Q
    set te [g [expr {$T0 + $W - $rr / 2 - 1e-12}]]
    set M [list "meas tran ${K}_d trig v(n_$CLR) val=$vh fall=1 td=$te targ v($q) val=$vh fall=1 td=$te" \
                "meas tran ${K}_t trig v($q) val=$hi fall=1 td=$te targ v($q) val=$lo fall=1 td=$te" \
                "meas tran ${K}_qf integ i(V_$CLR) from=$te to=[g [expr {$T0 + 1.5 * $W}]]" \
                "meas tran ${K}_qr integ i(V_$CLR) from=[g [expr {$T0 + 2 * $W - $rr / 2 - 1e-12}]] to=[g [expr {$T0 + 2.5 * $W}]]" \
                "meas tran ${K}_v1 find v($q) at=$te" "meas tran ${K}_v0 find v($q) at=[g [expr {$T0 + 2 * $W - $rr}]]"]
    sess_tran $srcs [list $Q [expr {$load * 1e-12}]] $tstop [expr {[lindex $pt 2] eq "max" ? [tmax_lim $rr [list [dict get $ctx CARC]] $slew $load] : [tmax_of $rr]}] $M
}
# Leakage runs: Q = 1 and 0, the clock held low and held high after a capture at 0.5 ns, the
# power of VPWR, VPB and the held data and clear averaged from 20 to 40 ns, at LEAK_GMIN x
# FACTOR; and Q and every internal net (NETS) at 40 ns, where the DC points are seeded
# (seq_leakage). Returns {name volts} of the averaged currents; names l<Q><CLK>_<source>.
proc leak_runs {ctx {factor 1}} {
    global VDD
    dict with ctx {}
    # picoamperes into nodes a clocked stage leaves floating: with ngspice's default reltol and
    # abstol such a state's current depends on the step (dfxtp_1, Q = 0, CLK low, tt: 10.0 pA
    # with 1 ns steps, 25.7 with 10 ps); with reltol 1e-6 27.2, 1e-7 27.8 from 1 ns to 10 ps
    sess_raw [list "option reltol=1e-7 abstol=1e-16 gmin=[sim::leak_gmin $factor]"]
    set LK {}
    foreach qv {1 0} {
        foreach cv {0 1} {
            set clk [list [list 0.5e-9 30e-12 $VDD]]
            if {!$cv} { lappend clk [list 1.5e-9 30e-12 0] }
            set srcs [list $CLK [pwl 0 $clk 40e-9] $D [pwl [expr {$qv * $VDD}] {} 40e-9]]
            if {$CLR ne ""} { lappend srcs $CLR [pwl $VDD {} 40e-9] }
            set M [list "meas tran l$qv${cv}_q find v(q_$Q) at=40e-9"]
            foreach n $NETS i [lseq [llength $NETS]] { lappend M "meas tran l$qv${cv}_n$i find v(xdut.$n) at=40e-9" }
            # VPWR, VPB and the held data and clear (the characterizer's convention: not the clock)
            set vs [list VP $VDD VB $VDD V_$D [expr {$qv * $VDD}]]
            if {$CLR ne ""} { lappend vs V_$CLR $VDD }
            foreach {s v} $vs {
                lappend M "meas tran l$qv${cv}_[string tolower $s] avg i($s) from=20e-9 to=40e-9"
                lappend LK l$qv${cv}_[string tolower $s] $v
            }
            # 0.1 ns steps: plat_1's supply current with its enable held high decays over tens of
            # ns (at 20-40 ns 0.84 nA with 20 ps steps, 0.835 with 0.1 ns, 0.80 with 1 ns)
            sess_tran $srcs [list $Q 0.5e-15] 40e-9 0.1e-9 $M
        }
    }
    return $LK
}
# The leakage of the four held states, nW: {sim sim10 how}. Static (every DC point keeps its
# state: Q, and each net the leak runs left within 5 % of a rail, within 10 % of VDD): the DC
# points' mean power (a 20-40 ns average still holds the settling of nodes a clock edge left
# between off transistors: dfxtp_1 tt 37.8 pW against 13.7 at DC). Dynamic (a DC point loses
# its state): the leak runs' 20-40 ns average, at LEAK_GMIN (R, LK) and a tenth of it (a further
# session).
proc seq_leakage {ctx R LK work sub ports joins inc} {
    global VDD
    dict with ctx {}
    # the DC points of the held states, seeded at Q and every net where the leak runs left them
    set states {}
    foreach k {10 11 00 01} {
        lassign [split $k ""] qv cv
        set pins [list $CLK [expr {$cv * $VDD}] $D [expr {$qv * $VDD}]]
        set count [list $D]
        if {$CLR ne ""} { lappend pins $CLR $VDD; lappend count $CLR }
        set seed [list $Q [need $R l${k}_q "Q in a leakage run"]]
        foreach n $NETS i [lseq [llength $NETS]] { lappend seed $n [need $R l${k}_n$i "a node in a leakage run"] }
        lappend states [dict create key h$k pins $pins count $count outs {} seed $seed]
    }
    if {[catch {leak_points $work $sub $ports $joins $inc $states} DC]} { return -code error "leakage DC points: $DC" }
    set lost {}
    foreach k {10 11 00 01} {
        set moved {}
        # seed 0 is Q, seed i + 1 the i-th net
        if {abs([need $DC h${k}_n0 "Q at DC"] - [need $R l${k}_q "Q"]) > 0.1 * $VDD} { lappend moved $Q }
        foreach n $NETS i [lseq [llength $NETS]] {
            set a [need $R l${k}_n$i "a node"]
            if {min(abs($a), abs($a - $VDD)) <= 0.05 * $VDD && abs([need $DC h${k}_n[expr {$i + 1}] "a node at DC"] - $a) > 0.1 * $VDD} { lappend moved $n }
        }
        if {[llength $moved]} { lappend lost "Q,$CLK=[string index $k 0],[string index $k 1] ([join $moved {, }])" }
    }
    if {![llength $lost]} {
        set sim 0; set sim10 0
        foreach k {10 11 00 01} { set sim [expr {$sim + [need $DC h${k}_p "DC power"] / 4 * 1e9}]; set sim10 [expr {$sim10 + [need $DC h${k}_p10 "DC power"] / 4 * 1e9}] }
        return [list $sim $sim10 "DC points"]
    }
    # dynamic: the averages at a tenth of the gmin in a session of their own
    sess_begin $sub $ports [concat $CLK $D [expr {$CLR eq "" ? {} : [list $CLR]}]] [list $Q] $work $inc [file join $work pex_sim.spice] $joins
    set LK10 [leak_runs $ctx 0.1]
    set R10 [sess_run leak10]
    set out {}
    foreach RR [list $R $R10] L [list $LK $LK10] {
        set sum 0
        foreach {nm v} $L { set sum [expr {$sum - $v * [need $RR $nm "a leakage current"]}] }
        lappend out [expr {$sum / 4 * 1e9}]
    }
    return [list {*}$out "20-40 ns average; DC loses [join $lost {; }]"]
}

proc run_seq {cg cell sub pex work m kind} {
    global VDD
    set f [dict get $m $kind]
    if {$kind eq "ff"} {
        set CLK [dict get $f clocked_on]; set D [dict get $f next_state]
        set CLR [expr {[dict exists $f clear] ? [string trimleft [dict get $f clear] !] : ""}]
    } else { set CLK [dict get $f enable]; set D [dict get $f data_in]; set CLR "" }
    lassign [sim::verilog_ports [sim::verilog_module [ds::cells::path $cell model] $cell]] INS OUTS
    if {[llength $OUTS] != 1} { finding "a sequential cell with outputs {$OUTS}"; return }
    set Q [lindex $OUTS 0]
    foreach p $INS { if {$p ni [list $CLK $D $CLR]} { finding "input $p is none of clock, data, clear"; return } }
    # ---- the library's groups against the manifest
    set lins {}; set louts {}
    foreach p [lc::g_kids $cg pin] { switch -- [lc::g_attr $p direction] { input { lappend lins [lc::g_args $p] } output { lappend louts [lc::g_args $p] } } }
    if {[lsort $lins] ne [lsort $INS] || $louts ne $OUTS} { finding "pins: inputs {$lins} outputs {$louts}, the model has {$INS} {$OUTS}"; return }
    set sg [lc::g_kids $cg $kind]
    if {[llength $sg] != 1} { finding "no single $kind group" } else {
        set sg [lindex $sg 0]
        set want [expr {$kind eq "ff" ? [list clocked_on $CLK next_state $D clear [expr {$CLR eq "" ? "" : "!$CLR"}]] : [list enable $CLK data_in $D]}]
        foreach {k v} $want { if {[lc::g_attr $sg $k] ne $v} { finding "$kind group: $k '[lc::g_attr $sg $k]', the manifest states '$v'" } }
        if {[lc::g_attr [pin_group $cg $Q] function] ne [lindex [lc::g_args $sg] 0]} { finding "$Q: function '[lc::g_attr [pin_group $cg $Q] function]', not the $kind's state [lindex [lc::g_args $sg] 0]" }
    }
    set qg [pin_group $cg $Q]; set ckg [pin_group $cg $CLK]; set dg [pin_group $cg $D]; set clrg [expr {$CLR eq "" ? "" : [pin_group $cg $CLR]}]
    set arc [tgroup $qg rising_edge $CLK]
    if {$arc eq ""} { finding "$Q: no rising_edge arc from $CLK"; return }
    if {[lc::g_attr $arc timing_sense non_unate] ne "non_unate"} { finding "$CLK->$Q: timing_sense '[lc::g_attr $arc timing_sense]', an edge arc is non_unate" }
    set carc [expr {$CLR eq "" ? "" : [tgroup $qg clear $CLR]}]
    if {$CLR ne "" && $carc eq ""} { finding "$Q: no clear arc from $CLR" }
    # an active-low clear makes Q fall as it falls: positive_unate
    if {$carc ne "" && [lc::g_attr $carc timing_sense] ne "positive_unate"} { finding "$CLR->$Q: timing_sense '[lc::g_attr $carc timing_sense]', an active-low clear is positive_unate" }
    # constraints at the smallest load of the clock-to-Q table (the characterizer's)
    set ctx [dict create CLK $CLK D $D CLR $CLR Q $Q LOAD [expr {[lindex [tbl $arc cell_rise] 1 0] * 1e-12}] ARC $arc CARC $carc]
    # ---- the points: clock-to-Q (k) and clear (r) at the middle point and the capacitance
    # point (slew index 2, the smallest load: the characterizer's)
    set P {}
    foreach {a pfx} [list $arc k $carc r] {
        if {$a eq ""} continue
        set tb [tbl $a [expr {$pfx eq "k" ? "cell_rise" : "cell_fall"}]]
        if {$tb eq ""} { finding "[lc::g_attr $a related_pin]->$Q: no table"; continue }
        lassign $tb i1 i2
        set pts [points $tb]
        lappend pts [list [lindex $i1 [expr {min(2, [llength $i1] - 1)}]] [lindex $i2 0] cap]
        foreach pt $pts pi [lseq [llength $pts]] { dict set P $pfx$pi [list $pt 1] }
    }
    # Q's limits: the arc (clock or clear) and point of its tables' greatest transition
    set gt [expr {$::LEAKONLY ? "" : [greatest_transition $qg]}]
    if {$gt ne ""} {
        if {[lindex $gt 0] eq $arc} { set pfx k } elseif {$carc ne "" && [lindex $gt 0] eq $carc} { set pfx r } else { set pfx "" }
        if {$pfx eq ""} { finding "$Q: its greatest transition is in a timing group not checked as an arc" } else { dict set P ${pfx}x [list [list [lindex $gt 2] [lindex $gt 3] max] 1] }
    }
    # ---- netlist and sessions: the first with everything, then the points not settled
    lassign [netlist $pex $sub $work] ports joins inc
    dict set ctx NETS [sim::subckt_nets [sim::readfile [file join $work pex_sim.spice]] $sub]
    # leak only: no point, no search
    if {$::LEAKONLY} { set P {} }
    set searches [expr {$::LEAKONLY ? {} : [seq_searches $cg $kind $ctx $ckg $dg $clrg]}]
    set R {}; set todo [dict keys $P]
    for {set pass 0} {$pass == 0 || [llength $todo]} {incr pass} {
        if {$pass == 3} { finding "Q not settled after two doublings of the window at [join $todo]"; break }
        sess_begin $sub $ports $INS $OUTS $work $inc [file join $work pex_sim.spice] $joins
        foreach k $todo {
            lassign [dict get $P $k] pt F
            if {[string index $k 0] eq "k"} { c2q_run $ctx $k $pt $F } else { clear_run $ctx $k $pt $F }
        }
        if {!$pass} {
            foreach s $searches k [lseq [llength $searches]] {
                lassign $s kk pol i j srel scon lib
                sess_raw [search_lines $ctx s$k $kk $pol $srel $scon [expr {$lib * 1e-9}] [expr {[limit constraint $lib] * 1e-9}]]
            }
            # last (they tighten the tolerances): the leakage runs
            set LK [leak_runs $ctx]
        }
        set R [dict merge $R [sess_run seq$pass]]
        set again {}
        foreach k $todo {
            lassign [dict get $P $k] pt F
            set ok [expr {[string index $k 0] eq "k" ? [dict exists $R ${k}_v3] && [dict exists $R ${k}_v5] && abs([dict get $R ${k}_v3] - $VDD) < 0.01 * $VDD && abs([dict get $R ${k}_v5]) < 0.01 * $VDD \
                                                    : [dict exists $R ${k}_v0] && abs([dict get $R ${k}_v0]) < 0.01 * $VDD}]
            if {!$ok} { dict set P $k [list $pt [expr {2 * $F}]]; lappend again $k }
        }
        set todo $again
    }
    if {[catch {seq_leakage $ctx $R $LK $work $sub $ports $joins $inc} LEAK]} { finding $LEAK; set LEAK {} }
    seq_compare $cg $kind $ctx $R $P $LEAK $searches $arc $carc $qg $ckg $dg $clrg $gt
}

proc seq_compare {cg kind ctx R P LEAK searches arc carc qg ckg dg clrg gt} {
    global VDD
    dict with ctx {}
    set half_of {{load} { expr {0.5 * $load * 1e-12 * $::VDD * $::VDD} }}
    # ---- clock (enable) to Q, its power, the clock's power, the capacitances
    set ip [lmap x [lc::g_kids $qg internal_power] { expr {[lc::g_attr $x related_pin] eq $CLK ? $x : [continue]} }]
    set cip [lc::g_kids $ckg internal_power]
    dict for {k v} $P {
        lassign $v pt
        lassign $pt slew load where
        if {[string index $k 0] eq "k"} {
            set lab "$CLK->$Q [format "%s %.4f ns %.5f pF" $where $slew $load]"
            if {$where eq "max"} {
                if {[catch {need $R ${k}_t[lindex $gt 1] "the greatest transition of $Q"} x]} { finding $x } else { compare_limits $qg $Q $gt [expr {$x * 1e9}] "$CLK->$Q [format "%.4f ns %.5f pF" $slew $load]" }
            }
            if {$where ne "cap"} {
                foreach {t q} {cell_rise drise cell_fall dfall rise_transition trise fall_transition tfall} {
                    set tb [tbl $arc $t]
                    if {$tb eq ""} { finding "$lab: no $t table"; continue }
                    if {[catch {need $R ${k}_$q "$t of $lab"} x]} { finding $x; continue }
                    compare timing "$t $lab" [at $tb $slew $load] [expr {$x * 1e9}]
                }
                set E {}
                foreach w {a c e f} { dict set E $w [expr {-$VDD * [need $R ${k}_p$w "energy"]}] }
                if {[llength $ip] != 1} { finding "$Q: [llength $ip] internal_power groups related to $CLK" } else {
                    set half [apply $half_of $load]
                    foreach {t w} {rise_power a fall_power c} {
                        set tb [tbl [lindex $ip 0] $t]
                        if {$tb eq ""} { finding "$Q internal_power: no $t"; continue }
                        compare power "$Q $t $lab" [at $tb $slew $load] [expr {([dict get $E $w] - [dict get $E e] - $half) * 1e12}] [expr {max(2e-7, 0.02 * $half * 1e12)}]
                    }
                }
                # the clock pin's own energy (a 1-D table over its slew; a clock edge with D = Q)
                if {[llength $cip] != 1} { finding "$CLK: [llength $cip] internal_power groups" } elseif {$where eq "grid"} {
                    foreach {t w} {rise_power e fall_power f} {
                        set tb [tbl [lindex $cip 0] $t]
                        if {$tb eq ""} { finding "$CLK internal_power: no $t"; continue }
                        set i [lsearch -exact -real [lindex $tb 0] $slew]
                        if {$i < 0} { finding "$CLK $t: no point at slew $slew"; continue }
                        set e [expr {[dict get $E $w] * 1e12}]
                        compare power "$CLK $t [format %.4f $slew] ns" [tval $tb $i] $e [expr {max(2e-7, 0.1 * abs($e))}]
                    }
                }
            } else {
                foreach {p t w} [list $CLK rise_capacitance ke $CLK fall_capacitance kf $D rise_capacitance qr $D fall_capacitance qf] {
                    dict set CAP $p $t [expr {abs([need $R ${k}_$w "charge of $p"]) / $VDD * 1e12}]
                }
            }
        } else {
            set lab "$CLR->$Q [format "%s %.4f ns %.5f pF" $where $slew $load]"
            if {$where eq "max"} {
                if {[catch {need $R ${k}_t "the greatest transition of $Q"} x]} { finding $x } else { compare_limits $qg $Q $gt [expr {$x * 1e9}] "$CLR->$Q [format "%.4f ns %.5f pF" $slew $load]" }
            }
            if {$where ne "cap"} {
                if {abs([need $R ${k}_v1 "Q before the clear"] - $VDD) > 0.1 * $VDD} { finding "$lab: Q was not 1 before the clear" }
                foreach {t q} {cell_fall d fall_transition t} {
                    set tb [tbl $carc $t]
                    if {$tb eq ""} { finding "$lab: no $t table"; continue }
                    if {[catch {need $R ${k}_$q "$t of $lab"} x]} { finding $x; continue }
                    compare timing "$t $lab" [at $tb $slew $load] [expr {$x * 1e9}]
                }
            } else {
                dict set CAP $CLR fall_capacitance [expr {abs([need $R ${k}_qf "charge of $CLR"]) / $VDD * 1e12}]
                dict set CAP $CLR rise_capacitance [expr {abs([need $R ${k}_qr "charge of $CLR"]) / $VDD * 1e12}]
            }
        }
    }
    foreach p [expr {$CLR eq "" ? [list $CLK $D] : [list $CLK $D $CLR]}] {
        if {$::LEAKONLY} break
        if {![dict exists $CAP $p]} { finding "$p: no capacitance measured"; continue }
        set c [dict get $CAP $p]
        dict set c capacitance [expr {([dict get $c rise_capacitance] + [dict get $c fall_capacitance]) / 2}]
        foreach t {rise_capacitance fall_capacitance capacitance} { compare cap "$p $t" [lc::g_attr [pin_group $cg $p] $t] [dict get $c $t] }
    }
    # ---- leakage: the mean of the four states (seq_leakage)
    foreach qv {1 0} {
        foreach cv {0 1} {
            set vq [need $R l$qv${cv}_q "Q in a leakage run"]
            if {abs($vq - $qv * $VDD) > 0.01 * $VDD} { finding "leakage run Q = $qv, $CLK = $cv: Q ends at [g $vq] V" }
        }
    }
    if {[llength $LEAK]} {
        lassign $LEAK sim sim10 how
        compare_leak "cell_leakage_power (mean of Q and $CLK held 0, 1; $how)" [lc::g_attr $cg cell_leakage_power] $sim $sim10
    }
    # ---- constraints: each found by bisection; a pulse width: the worse of both data values
    set MPW {}
    foreach s $searches k [lseq [llength $searches]] {
        lassign $s kk pol i j srel scon lib lab
        set def [search_def $ctx $kk $pol $srel $scon]
        if {[catch {need $R s${k}_val "the $kk search"} v]} { finding "$lab: $v"; continue }
        if {[dict get $def crit] eq "delay"} {
            if {abs([need $R s${k}_refe "Q at the reference"] - [dict get $def want]) > 0.1 * $VDD || [need $R s${k}_ref "reference delay"] < -1e-6} {
                finding "$lab ($pol): no capture even at [format %.3f [expr {[dict get $def hi] * 1e9}]] ns"; continue
            }
        }
        if {![need $R s${k}_pb "the upper bracket"] && abs($v - [dict get $def hi]) < 3e-12} { finding "$lab ($pol): fails even at [format %.3f [expr {[dict get $def hi] * 1e9}]] ns"; continue }
        if {abs($v - [dict get $def lo]) < 3e-12 && ![string match mpw* $kk]} { finding "$lab ($pol): passes even at [format %.3f [expr {[dict get $def lo] * 1e9}]] ns"; continue }
        set v [expr {$v * 1e9}]
        if {$kk in {mpw_high mpw_low}} {
            if {[dict exists $MPW $lab]} { compare constraint "$lab (worse of D rise, fall)" $lib [expr {max($v, [dict get $MPW $lab])}] } else { dict set MPW $lab $v }
        } else { compare constraint "$lab[expr {$kk eq "mpw_clear" ? "" : " ($pol)"}]" $lib $v }
    }
}

# ---------------------------------------------------------------- pulse generators
proc run_pulse {cg cell sub pex work m} {
    global VDD SLOW
    set CLK [dict get $m pulse clock]; set Q [dict get $m pulse out]
    lassign [sim::verilog_ports [sim::verilog_module [ds::cells::path $cell model] $cell]] INS OUTS
    if {$INS ne [list $CLK] || $OUTS ne [list $Q]} { finding "pins {$INS} {$OUTS}, the manifest states $CLK -> $Q"; return }
    set qg [pin_group $cg $Q]; set ckg [pin_group $cg $CLK]
    if {$qg eq "" || $ckg eq ""} { finding "no pin $CLK or $Q"; return }
    if {[lc::g_attr $qg pulse_clock] ne "rise_triggered_high_pulse"} { finding "$Q: pulse_clock '[lc::g_attr $qg pulse_clock]', a high pulse at each rising $CLK is rise_triggered_high_pulse" }
    set ar [tgroup $qg combinational_rise $CLK]; set af [tgroup $qg combinational_fall $CLK]
    if {$ar eq "" || $af eq ""} { finding "$Q: not one combinational_rise and one combinational_fall arc from $CLK"; return }
    if {[lc::g_attr $ar timing_sense] ne "positive_unate"} { finding "$CLK->$Q rise: timing_sense '[lc::g_attr $ar timing_sense]', positive_unate (Q rises as $CLK rises)" }
    if {[lc::g_attr $af timing_sense] ne "negative_unate"} { finding "$CLK->$Q fall: timing_sense '[lc::g_attr $af timing_sense]', negative_unate (the pulse's end)" }
    lassign [netlist $pex $sub $work] ports joins inc
    sess_begin $sub $ports $INS $OUTS $work $inc [file join $work pex_sim.spice] $joins
    lassign [levels] vh lo hi
    set q q_$Q
    # the clock rises at T0, falls at T0 + W, rises at T0 + 2 W: a full cycle from DC; the
    # arcs from the first rise, the cycle's energy from VPWR, the clock's charge per edge
    set tb [tbl $ar cell_rise]
    lassign $tb i1 i2
    set pts [points $tb]
    lappend pts [list [lindex $i1 [expr {min(2, [llength $i1] - 1)}]] [lindex $i2 0] cap]
    # the output's limits: the point of its tables' greatest transition (both arcs run at once)
    set gt [greatest_transition $qg]
    if {$gt ne ""} { lappend pts [list [lindex $gt 2] [lindex $gt 3] max] }
    if {$::LEAKONLY} { set pts {} }
    foreach pt $pts k [lseq [llength $pts]] {
        lassign $pt slew load
        set rc [expr {$slew * 1e-9 / 0.6}]
        set W [expr {2 * (($SLOW ? 3e-9 : 2e-9) + 2 * $rc) + 40e-9 * $load}]
        set T0 [expr {0.2e-9 + $rc}]; set tstop [expr {$T0 + 2 * $W}]
        set clk [list [list $T0 $rc $VDD] [list [expr {$T0 + $W}] $rc 0] [list [expr {$T0 + 2 * $W}] $rc $VDD]]
        set te [g [expr {$T0 - $rc / 2 - 1e-12}]]
        set M [list "meas tran p${k}_dr trig v(n_$CLK) val=$vh rise=1 td=$te targ v($q) val=$vh rise=1 td=$te" \
                    "meas tran p${k}_df trig v(n_$CLK) val=$vh rise=1 td=$te targ v($q) val=$vh fall=1 td=$te" \
                    "meas tran p${k}_tr trig v($q) val=$lo rise=1 td=$te targ v($q) val=$hi rise=1 td=$te" \
                    "meas tran p${k}_tf trig v($q) val=$hi fall=1 td=$te targ v($q) val=$lo fall=1 td=$te" \
                    "meas tran p${k}_e integ i(VP) from=$te to=[g [expr {$T0 + 2 * $W - $rc / 2 - 1e-12}]]" \
                    "meas tran p${k}_kr integ i(V_$CLK) from=$te to=[g [expr {$T0 + 0.5 * $W}]]" \
                    "meas tran p${k}_kf integ i(V_$CLK) from=[g [expr {$T0 + $W - $rc / 2 - 1e-12}]] to=[g [expr {$T0 + 1.5 * $W}]]" \
                    "meas tran p${k}_ve find v($q) at=[g [expr {$T0 + 0.9 * $W}]]"]
        sess_tran [list $CLK [pwl 0 $clk $tstop]] [list $Q [expr {$load * 1e-12}]] $tstop [expr {[lindex $pt 2] eq "max" ? [tmax_lim $rc [list $ar $af] $slew $load] : [tmax_of $rc]}] $M
    }
    set R [sess_run pulse]
    # the leakage: the DC point of CLK held low and held high (leak_points)
    if {[catch {leak_points $work $sub $ports $joins $inc [lmap v {0 1} { dict create key c$v pins [list $CLK [expr {$v * $VDD}]] count {} outs {} seed {} }]} LR]} { finding "leakage DC points: $LR"; return }
    set ip [lc::g_kids $qg internal_power]
    foreach pt $pts k [lseq [llength $pts]] {
        lassign $pt slew load where
        set lab "$CLK->$Q [format "%s %.4f ns %.5f pF" $where $slew $load]"
        if {abs([need $R p${k}_ve "Q after the pulse"]) > 0.01 * $VDD} { finding "$lab: the pulse has not ended within the clock's high phase" }
        if {$where eq "cap"} {
            foreach {t w} {rise_capacitance kr fall_capacitance kf} { dict set CAP $t [expr {abs([need $R p${k}_$w "clock charge"]) / $VDD * 1e12}] }
            dict set CAP capacitance [expr {([dict get $CAP rise_capacitance] + [dict get $CAP fall_capacitance]) / 2}]
            foreach t {rise_capacitance fall_capacitance capacitance} { compare cap "$CLK $t" [lc::g_attr $ckg $t] [dict get $CAP $t] }
            continue
        }
        if {$where eq "max"} {
            if {[catch {need $R p${k}_t[string index [lindex $gt 1] 0] "the greatest transition of $Q"} x]} { finding $x } else { compare_limits $qg $Q $gt [expr {$x * 1e9}] "$CLK->$Q [format "%.4f ns %.5f pF" $slew $load]" }
        }
        foreach {a t q} [list $ar cell_rise dr $ar rise_transition tr $af cell_fall df $af fall_transition tf] {
            set tb [tbl $a $t]
            if {$tb eq ""} { finding "$lab: no $t table"; continue }
            if {[catch {need $R p${k}_$q "$t of $lab"} x]} { finding $x; continue }
            compare timing "$t $lab" [at $tb $slew $load] [expr {$x * 1e9}]
        }
        # the cycle's energy less C V^2 on the rising arc, none on the falling one
        if {[llength $ip] != 1} { finding "$Q: [llength $ip] internal_power groups" } else {
            set cv2 [expr {$load * 1e-12 * $VDD * $VDD}]
            set e [expr {(-$VDD * [need $R p${k}_e energy] - $cv2) * 1e12}]
            compare power "rise_power $lab" [at [tbl [lindex $ip 0] rise_power] $slew $load] $e [expr {max(2e-7, 0.01 * $cv2 * 1e12)}]
            compare power "fall_power $lab" [at [tbl [lindex $ip 0] fall_power] $slew $load] 0 [expr {max(2e-7, 0.01 * $cv2 * 1e12)}]
        }
    }
    compare_leak "cell_leakage_power (mean of $CLK low, high)" [lc::g_attr $cg cell_leakage_power] [expr {([need $LR c0_p leakage] + [need $LR c1_p leakage]) / 2 * 1e9}] [expr {([need $LR c0_p10 leakage] + [need $LR c1_p10 leakage]) / 2 * 1e9}]
}

# ---------------------------------------------------------------- main
set NCELL 0
set only [split $OPT(cells) ,]
foreach cg [lc::g_kids $G cell] {
    set sub [lc::g_args $cg]
    if {![string match $PREFIX* $sub]} { die "cell $sub has not the template's prefix $PREFIX" }
    set cell [string range $sub [string length $PREFIX] end]
    if {[llength $only] && $cell ni $only} continue
    if {[catch {ds::cells::manifest $cell} m]} { die "$sub: $m" }
    set kind [expr {[dict get $m role] eq "seq" ? [ds::cells::seq_kind $cell] : "logic"}]
    set pex [file join $OPT(ext) ${sub}_pex.spice]
    if {![file readable $pex]} { die "cannot read $pex" }
    set work [file join $OUT $cell]
    file delete -force $work; file mkdir $work
    puts "  $sub ($kind)"
    set t0 [clock milliseconds]
    switch -- $kind {
        logic { set err [catch {run_logic $cg $cell $sub $pex $work} msg] }
        pulse { set err [catch {run_pulse $cg $cell $sub $pex $work $m} msg] }
        default { set err [catch {run_seq $cg $cell $sub $pex $work $m $kind} msg] }
    }
    if {$err} { finding "$sub: $msg"; puts $::errorInfo }
    puts "    ([expr {[clock milliseconds] - $t0}] ms)"
    incr NCELL
}
set counts [join [lmap {k n} $COUNT { string cat "$k $n" }] ", "]
if {!$NCELL} { puts "RESIM $libname: FAIL (no cell simulated)"; exit 1 }
if {$NBAD} { puts "RESIM $libname: FAIL ($NBAD of $NVAL values outside their tolerance: [join [lmap {k n} $BADKINDS { string cat "$k $n" }] {, }])"; exit 1 }
puts "RESIM $libname: OK ($NCELL cells, $NVAL values within tolerance: $counts)"
exit 0
