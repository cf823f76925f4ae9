#!/usr/bin/env tclsh
# vs_kit.tcl -- our extracted cells next to the kit's sky130_fd_sc_hd cells of the same
# function, measured by the same ngspice bench in the same ngspice session.
#
# usage: tclsh bench/vs_kit.tcl ?options? CELL... > reports/vs_kit.md
#   -templates "ds272 ds333"   templates whose cells are measured (build/<T>/ext, build/<T>/cells)
#   -corners "tt ss"           tt = 1.80 V 25 C section tt; ss = 1.60 V 100 C section ss
#   -out DIR                   work folder (default build/vs_kit); kit cells extracted to DIR/kit/<cell>
#   -ext T=DIR                 read template T's pex netlist from DIR instead of build/T/ext (tests)
#   -jobs N                    parallel ngspice / Magic runs (default 8)
#   -vs "ds333=hs"             kit library each template is compared with (default hd):
#                              hs cells come from FLOW_HOME's sky130hs platform (DUT tag "hs")
# Prints the Markdown report on stdout; writes DIR/results.tsv (one line per number; a gate's
# means over its arcs and states under the single-input names, leak and leakt for the leakage,
# and each arc's and state's own as QUANTITY.INPUT and leak.STATE, leakt.STATE).
# Exits 1 with "vs_kit: FAIL: ..." on stderr on any error, missing or absurd measurement
# (absurd: a value not finite or not > 0, a load far from 4 inv_1 gates, or ours/kit outside
# 0.2x..5x for delay, slew, Cin or energy).
#
# Bench (per cell and corner, one ngspice session; every DUT shares the input source; a gate of
# several inputs: one session per input arc, the other inputs held by shared DC sources where
# the output follows the switching one, and the leakage in every input state):
#   DUTs: ours in each template, the kit cell (hd, tag "kit"; and hs, tag "hs", when a template
#   is compared with hs and the manifest names one), and ours with pfet_01v8 swapped for
#   pfet_01v8_hvt (a what-if that separates the device choice from the layout). Ratios of a
#   template's rows are to the cell of the kit library it is compared with (-vs).
#   Input: ideal linear ramp, 10-90 % in 50 ps (0-100 % in 62.5 ps), rise at P/4, fall at 3P/4.
#   Load: 4 real kit inv_1 gates (Magic-extracted from the kit GDS) on their own supply,
#   behind a 0 V sense source, so the charge they draw is measured as an effective load C.
#   Each DUT has its own VPWR / VPB (/ VDDL) sources and its own 0 V sense source on the input.

proc fail {msg} { puts stderr "vs_kit: FAIL: $msg"; exit 1 }
proc fmt {x} { format %.6g $x }
# files, corners, netlists, model deck and ngspice runs: sim/sim.tcl; LEF sizes: lc (with it)
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]

set ROOT [file normalize [file join [file dirname [info script]] ..]]
cd $ROOT
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set PDK $::env(PDK_ROOT)
set LIBFILE [sim::kit_lib]
if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
# kit libraries: DUT tag, LEF (areas)
set KITLIB [dict create \
    hd [dict create tag kit lef $PDK/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef] \
    hs [dict create tag hs lef $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef]]

# ------------------------------------------------------------------ arguments
array set OPT {-templates {ds272 ds333} -corners {tt ss} -out build/vs_kit -jobs 8 -vs {ds333=hs}}
set EXT {}
set CELLS {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-ext"} {
        if {![regexp {^([^=]+)=(.+)$} [lindex $argv [incr i]] -> t d]} { fail "-ext wants T=DIR" }
        dict set EXT $t $d
    } elseif {[string index $a 0] eq "-"} {
        if {![info exists OPT($a)] || $i + 1 >= [llength $argv]} { fail "bad option $a" }
        set OPT($a) [lindex $argv [incr i]]
    } else { lappend CELLS $a }
}
if {![llength $CELLS]} { fail "usage: tclsh bench/vs_kit.tcl ?-templates L? ?-corners L? ?-out DIR? ?-ext T=DIR? ?-jobs N? ?-vs T=LIB ..? CELL..." }
# template -> kit library it is compared with (hd unless -vs says otherwise)
set VS {}
foreach t $OPT(-templates) { dict set VS $t hd }
foreach a $OPT(-vs) {
    if {![regexp {^([^=]+)=(.+)$} $a -> t l] || ![dict exists $KITLIB $l]} { fail "-vs wants T=LIB with LIB one of [dict keys $KITLIB]: $a" }
    if {[dict exists $VS $t]} { dict set VS $t $l }
}
set OUT [file normalize $OPT(-out)]
file mkdir $OUT
file delete -force $OUT/results.tsv
foreach tool {ngspice iverilog vvp magic} { if {[auto_execok $tool] eq ""} { fail "$tool not in PATH" } }
if {![file readable $LIBFILE]} { fail "cannot read $LIBFILE" }

foreach c $OPT(-corners) { if {[catch {sim::corner $c} err]} { fail $err } }
# supply, temperature and model section of a corner
proc corner_vts {c} { set C [sim::corner $c]; list [dict get $C vdd] [dict get $C temp] [dict get $C section] }
set PERIOD 4e-9       ;# one input cycle; each half leaves > 1.5 ns to settle (checked)
# Level shifters: 8 ns. Their falling output waits for a weak cross-coupled PMOS; with 4 ns
# the hvt what-if of ls_conv_lh_1 at ss had not reached 10 % of VPWR 1 ns after the falling
# input (it does, given a longer window), so the cycle cut its edge off.
set PERIOD_LS 8e-9
# Gates of several inputs: 8 ns too. Three hvt PMOS in series (nor3_1, ours and hd's alike) at ss
# had risen to only 87 % of VPWR 1 ns after the falling input, where a 4 ns cycle ends.
set PERIOD_GATE 8e-9
# VDDL grid of level shifters (mV) and their cycle at VDDL >= 0.8 V: long, as the static
# swing is asked for (the kit's lsbuf output falls in > 1.5 ns at VDDL 1.1 V)
array set SWEEP {max 1200 min 250 step 50 period 40e-9}
set EDGE 62.5e-12     ;# 0-100 % of the ramp: 10-90 % is 50 ps
set NLOAD 4           ;# kit inv_1 gates on each output
set LOADCELL sky130_fd_sc_hd__inv_1

# Supply role of each port name (ours and the kit's); any other port must be a signal pin.
array set ROLE {VPWR vdd VPB vdd VGND gnd VNB gnd VDDL vddl LOWLVPWR vddl}
# Kit counterpart of a cell and the kit's names for pins named differently, from its manifest
# (cells/<cell>/manifest.tcl); a level shifter runs at the nominal VDDL the manifest states.
proc kitspec {cell} {
    if {[catch {ds::cells::manifest $cell} m]} { fail $m }
    if {![dict exists $m kit hd]} { fail "$cell: no hd kit counterpart in its manifest" }
    set s [dict create kit [dict get $m kit hd] pins [dict get $m kit_pins] vddl {} period $::PERIOD]
    # counterparts in the other kit libraries a template is compared with (tag -> cell)
    set other {}
    foreach l [lsort -unique [dict values $::VS]] {
        if {$l ne "hd" && [dict exists $m kit $l]} { dict set other [dict get $::KITLIB $l tag] [dict get $m kit $l] }
    }
    dict set s others $other
    if {[dict exists $m vddl]} {
        dict set s vddl [dict get $m vddl nominal]
        dict set s period $::PERIOD_LS
    }
    return $s
}

# ------------------------------------------------------------------ netlists
# Ports, transistor models and text of one .subckt (Magic's "**FLOATING" comments and
# zero-ohm joins removed: sim/sim.tcl), and "merge" (port -> port it is joined to): the bench
# drives both ports from one source (a cell with its own well ties). Only two supply ports of
# the same role may be joined this way; any other zero-ohm resistor stops the bench.
proc read_subckt {file name} {
    if {![file readable $file]} { fail "cannot read $file" }
    lassign [sim::drop_zero_ohm [sim::spice_clean [sim::readfile $file]]] text shorts
    if {[catch {sim::subckt_info $text $name} r]} { fail "$file: $r" }
    lassign $r ports devs
    set devs [lsearch -all -inline -glob $devs sky130_fd_pr__*]
    if {![llength $devs]} { fail "$file: .subckt $name has no transistor" }
    set merge {}
    foreach {a b} $shorts {
        if {$a ni $ports || $b ni $ports || ![info exists ::ROLE($a)] || ![info exists ::ROLE($b)] \
            || $::ROLE($a) ne $::ROLE($b) || $::ROLE($a) eq "vddl"} {
            fail "$file: zero-ohm resistor between $a and $b (only two supply ports of one role may be one net)"
        }
        # join the body port (VPB/VNB) onto the rail port
        if {$a in {VPB VNB}} { lassign [list $b $a] a b }
        if {[dict exists $merge $a] || [dict exists $merge $b]} { fail "$file: chained zero-ohm resistors at $a $b" }
        dict set merge $b $a
    }
    return [dict create ports $ports devs $devs text $text merge $merge]
}

# Inputs and outputs of cells/<cell>/model.v (power pins are inside `ifdef USE_POWER_PINS)
# and its output in every input state, from Icarus (one output; any number of inputs).
#   ins, out; states: {state output ..}, a state being one bit per input in the order of ins
#   (sim::states: the first input most significant); arcs: per input X, {in X side {P v ..}
#   inv 0|1}: the other inputs at the first state (in that order) in which the output follows X,
#   that is at their non-controlling values (a21oi's A1: A2 = 1, B1 = 0); inv: the output falls
#   as X rises. A single-input cell has one arc and the two states 0 and 1 (A=0, A=1).
proc model_truth {cell dir} {
    set v [ds::cells::path $cell model]
    if {![file readable $v]} { fail "no model $v" }
    if {[catch {sim::verilog_ports [sim::verilog_module $v $cell]} r]} { fail "$v: $r" }
    lassign $r ins outs
    if {![llength $ins] || [llength $outs] != 1} {
        fail "$cell: inputs {$ins} outputs {$outs}: the bench handles one output and one or more inputs"
    }
    lassign $outs out
    set all [sim::states $ins]
    set tb "module tb; reg [join $ins {, }]; wire $out;\n$cell dut([join [lmap p [concat $ins $out] {string cat .$p ( $p )}] {, }]);\ninitial begin\n"
    set k 0
    foreach st $all {
        append tb "  [join [lmap {p b} $st {string cat "$p = $b;"}] { }] #1 \$display(\"T$k %b\", $out);\n"
        incr k
    }
    sim::writefile $dir/tb.v "$tb end\nendmodule\n"
    if {[catch {exec iverilog -o $dir/tb.vvp $dir/tb.v $v 2>@1} e]} { fail "iverilog $cell: $e" }
    if {[catch {exec vvp -n $dir/tb.vvp} log]} { fail "vvp $cell: $log" }
    set states {}
    for {set k 0} {$k < [llength $all]} {incr k} {
        if {![regexp "T$k (\[01\])" $log -> o]} { fail "model $cell: output not 0/1 in state $k: $log" }
        dict set states [join [dict values [lindex $all $k]] ""] $o
    }
    set arcs {}
    foreach x $ins {
        set arc {}
        foreach st $all {
            if {[dict get $st $x]} continue
            set lo [join [dict values $st] ""]
            set hi [join [dict values [dict replace $st $x 1]] ""]
            if {[dict get $states $lo] == [dict get $states $hi]} continue
            set arc [dict create in $x side [dict remove $st $x] inv [dict get $states $lo]]
            break
        }
        if {$arc eq ""} { fail "model $cell: output does not depend on $x" }
        lappend arcs $arc
    }
    lassign $arcs a0
    return [dict create ins $ins in [dict get $a0 in] side {} out $out inv [dict get $a0 inv] states $states arcs $arcs]
}

# LEF SIZE {width height} of a macro
proc lef_wh {lef macro} { if {[catch {lc::lef_size $lef $macro} r]} { fail $r }; return $r }

# ------------------------------------------------------------------ parallel runs
# run_all {{dir cmd} ...}: at most -jobs at a time; fails on a non-zero exit.
proc run_all {jobs} { if {[catch {sim::run_parallel $jobs $::OPT(-jobs)} err]} { fail $err } }

# ------------------------------------------------------------------ inputs
set KITDIR $OUT/kit
set kitcells [list $LOADCELL]
set SPEC {}
foreach c $CELLS {
    set s [kitspec $c]
    foreach k [list [dict get $s kit] {*}[dict values [dict get $s others]]] { if {$k ni $kitcells} { lappend kitcells $k } }
    set mdir $OUT/model/$c; file mkdir $mdir
    dict set SPEC $c [dict merge $s [model_truth $c $mdir]]
    if {[llength [dict get $SPEC $c ins]] > 1} { dict set SPEC $c period $PERIOD_GATE }
    foreach t $OPT(-templates) {
        set p [exec tclsh tcl/query.tcl templates/$t.tcl prefix]
        set ext [expr {[dict exists $EXT $t] ? [dict get $EXT $t] : "build/$t/ext"}]
        dict set SPEC $c ours $t [dict create prefix $p pex $ext/$p${c}_pex.spice lef build/$t/cells/$p$c.lef]
    }
}
# Kit cells: extracted from the kit GDS at run time, in parallel.
set kjobs {}
foreach k $kitcells {
    file mkdir $KITDIR
    lappend kjobs [list $ROOT "bench/extract_kit_cell.sh $k '$KITDIR/$k' > /dev/null"]
}
run_all $kjobs
set KIT {}
foreach k $kitcells { dict set KIT $k [read_subckt $KITDIR/$k/$k.spice $k] }
set loadports [dict get $KIT $LOADCELL ports]
foreach p {A Y} { if {$p ni $loadports} { fail "$LOADCELL has no port $p" } }

# ------------------------------------------------------------------ decks
# DUT list per cell: {tag label file subckt ports specdict}; the node of a port by role. The
# input that switches (spec in) has a node per DUT behind its sense source; the side inputs of a
# multi-input gate (spec side) are shared nodes held by one DC source each.
proc dut_ports {tag ports pinmap spec} {
    # pinmap: kit pin -> our pin name (signals and VDDL); returns the instance node list
    set nodes {}
    foreach p $ports {
        set q [expr {[dict exists $pinmap $p] ? [dict get $pinmap $p] : $p}]
        if {[info exists ::ROLE($q)]} {
            switch $::ROLE($q) {
                vdd  { lappend nodes [string tolower ${q}_$tag] }
                gnd  { lappend nodes 0 }
                vddl { lappend nodes vddl_$tag }
            }
        } elseif {$q eq [dict get $spec in]} { lappend nodes in_$tag
        } elseif {$q eq [dict get $spec out]} { lappend nodes out_$tag
        } elseif {[dict exists $spec side $q]} { lappend nodes side_$q
        } else { fail "port $p of DUT $tag is neither a supply nor pin [dict get $spec in]/[dict get $spec out] [dict keys [dict get $spec side]]" }
    }
    foreach need [list [dict get $spec in] [dict get $spec out] {*}[dict keys [dict get $spec side]] VPWR VGND] {
        set have 0
        foreach p $ports { set q [expr {[dict exists $pinmap $p] ? [dict get $pinmap $p] : $p}]; if {$q eq $need} { set have 1 } }
        if {!$have} { fail "DUT $tag has no port $need (ports: $ports)" }
    }
    return $nodes
}

# One ngspice deck; returns the names of the numbers it prints.
# mode full: delays, slews, charges, leakage; mode sweep: output levels only (full-swing test).
proc write_deck {dir spec corner VDD TEMP SEC VDDL P devs nets duts mode} {
    global EDGE NLOAD LOADCELL loadports
    file delete -force $dir; file mkdir $dir
    # writes models.spice and the kit's .spiceinit (one ngspice thread) into $dir
    if {[catch {sim::trimmed_deck $SEC $devs $dir/models.spice} err]} { fail "model deck: $err" }
    sim::writefile $dir/cells.spice $nets
    set VIN [expr {$VDDL ne "" ? $VDDL : $VDD}]
    set t1 [expr {$P / 4}]; set t2 [expr {3 * $P / 4}]
    set d {}
    lappend d "* vs_kit: [dict get $spec kit] and ours, corner $corner (VDD $VDD V, $TEMP C, section $SEC[expr {$VDDL ne "" ? ", VDDL $VDDL V" : ""}]), $mode"
    lappend d ".include \"$dir/models.spice\"" ".include \"$dir/cells.spice\"" ".temp $TEMP"
    # the transients at gmin 1e-15 (the leakage ops below set sim/sim.tcl's leakage gmin)
    lappend d ".options method=gear gmin=1e-15 abstol=1e-15 reltol=1e-4"
    lappend d "Vin in 0 DC 0 PWL(0 0 [fmt $t1] 0 [fmt [expr {$t1 + $EDGE}]] $VIN [fmt $t2] $VIN [fmt [expr {$t2 + $EDGE}]] 0)"
    lappend d "Vload vload 0 DC $VDD"
    dict for {q v} [dict get $spec side] { lappend d "Vside_$q side_$q 0 DC [expr {$v ? $VIN : 0}]" }
    set ctl {}
    set names {}
    set inv [dict get $spec inv]
    foreach du $duts {
        lassign $du tag label sub ports pm
        set nodes [dut_ports $tag $ports $pm $spec]
        lappend d "* DUT $tag: $label"
        lappend d "Vpwr_$tag vpwr_$tag 0 DC $VDD" "Vpb_$tag vpb_$tag 0 DC $VDD"
        set hasl [expr {"vddl_$tag" in $nodes}]
        if {$hasl} { lappend d "Vddl_$tag vddl_$tag 0 DC $VIN" }
        lappend d "Vs_$tag in in_$tag 0"
        lappend d "X$tag $nodes $sub"
        lappend d "Vl_$tag out_$tag ld_$tag 0"
        for {set j 0} {$j < $NLOAD} {incr j} {
            set ln [lmap p $loadports { switch $p { A {set _ ld_$tag} Y {set _ lo_${tag}_$j} VPWR - VPB {set _ vload} VGND - VNB {set _ 0} default { fail "load port $p" } } }]
            lappend d "Xl${tag}_$j $ln $LOADCELL"
        }
        # output levels before each input edge and at the end (settled, right level)
        set o "v(out_$tag)"
        lappend ctl "meas tran v0_$tag find $o at=[fmt [expr {$t1 - 1e-12}]]"
        lappend ctl "meas tran v1_$tag find $o at=[fmt [expr {$t2 - 1e-12}]]"
        lappend ctl "meas tran v2_$tag find $o at=[fmt [expr {$P - 1e-12}]]"
        lappend names v0_$tag v1_$tag v2_$tag
        if {$mode eq "sweep"} {
            # three quarters through each half cycle: already at its level (settled)
            lappend ctl "meas tran m1_$tag find $o at=[fmt [expr {$t1 + 0.75 * ($t2 - $t1)}]]"
            lappend ctl "meas tran m2_$tag find $o at=[fmt [expr {$t2 + 0.75 * ($P - $t2)}]]"
            lappend names m1_$tag m2_$tag
            continue
        }
        # delays (50 %), 10-90 % slews, input and load charge, supply charge over one cycle
        set lo [expr {0.1 * $VDD}]; set hi [expr {0.9 * $VDD}]; set mid [expr {$VDD / 2}]
        set outr [expr {$inv ? "fall" : "rise"}]; set outf [expr {$inv ? "rise" : "fall"}]
        lappend ctl "meas tran dr_$tag trig v(in) val=[fmt [expr {$VIN / 2}]] rise=1 targ $o val=[fmt $mid] $outr=1"
        lappend ctl "meas tran df_$tag trig v(in) val=[fmt [expr {$VIN / 2}]] fall=1 targ $o val=[fmt $mid] $outf=1"
        lappend ctl "meas tran sr_$tag trig $o val=[fmt $lo] rise=1 targ $o val=[fmt $hi] rise=1"
        lappend ctl "meas tran sf_$tag trig $o val=[fmt $hi] fall=1 targ $o val=[fmt $lo] fall=1"
        lappend ctl "meas tran qir_$tag integ i(vs_$tag) from=[fmt $t1] to=[fmt $t2]"
        lappend ctl "meas tran qif_$tag integ i(vs_$tag) from=[fmt $t2] to=[fmt $P]"
        lappend ctl "meas tran qlr_$tag integ i(vl_$tag) from=[fmt $t1] to=[fmt $t2]"
        lappend ctl "meas tran qlf_$tag integ i(vl_$tag) from=[fmt $t2] to=[fmt $P]"
        lappend ctl "meas tran qpwr_$tag integ i(vpwr_$tag) from=0 to=[fmt $P]"
        lappend ctl "meas tran qpb_$tag integ i(vpb_$tag) from=0 to=[fmt $P]"
        lappend names dr_$tag df_$tag sr_$tag sf_$tag qir_$tag qif_$tag qlr_$tag qlf_$tag qpwr_$tag qpb_$tag
        if {$hasl} {
            lappend ctl "meas tran qddl_$tag integ i(vddl_$tag) from=0 to=[fmt $P]"
            lappend names qddl_$tag
        }
    }
    lappend d ".control" "set noaskquit" "option numdgt=7"
    if {$mode eq "sweep"} {
        lappend d "tran [fmt [expr {$P / 4000}]] [fmt $P] 0 [fmt [expr {$P / 400}]]"
    } else {
        lappend d "tran 1p [fmt $P] 0 2p"
    }
    lappend d {*}$ctl
    if {$mode eq "full" && [dict get $spec leak]} {
        # static states: every input state (a single input: low, high), op after alter of the
        # shared sources, at the leakage gmin of every leakage figure (sim/sim.tcl LEAK_GMIN)
        lappend d [sim::leak_cmd]
        foreach st [dict keys [dict get $spec states]] {
            foreach q [dict get $spec ins] b [split $st ""] {
                set src [expr {$q eq [dict get $spec in] ? "vin" : "vside_$q"}]
                lappend d "alter $src dc=[expr {$b ? $VIN : 0}]"
            }
            lappend d "op"
            foreach du $duts {
                set tag [lindex $du 0]
                set sups {pwr pb}
                if {"vddl_$tag" in [dut_ports $tag [lindex $du 3] [lindex $du 4] $spec]} { lappend sups ddl }
                foreach s $sups {
                    lappend d "let lk${st}${s}_$tag = i(v${s}_$tag)" "print lk${st}${s}_$tag"
                    lappend names lk${st}${s}_$tag
                }
                lappend d "let dcv${st}_$tag = v(out_$tag)" "print dcv${st}_$tag"
                lappend names dcv${st}_$tag
            }
        }
    }
    lappend d "echo VS_KIT_DONE" "quit" ".endc" ".end"
    sim::writefile $dir/deck.spice "[join $d \n]\n"
    return $names
}

set RUNS {}
set MERGED {}   ;# cell tag -> {port joined-to} for ports the extraction made one net
foreach c $CELLS {
    set spec [dict get $SPEC $c]
    set kit [dict get $spec kit]
    # our pin -> kit pin, inverted for dut_ports (kit pin -> our name)
    set kmap {}
    dict for {o k} [dict get $spec pins] { dict set kmap $k $o }
    set duts {}
    set devs [dict get $KIT $kit devs]
    lappend devs {*}[dict get $KIT $LOADCELL devs]
    set extra {}
    foreach t $OPT(-templates) {
        set o [dict get $spec ours $t]
        set name [dict get $o prefix]$c
        set n [read_subckt [dict get $o pex] $name]
        lappend devs {*}[dict get $n devs]
        lappend extra [dict get $n text]
        lappend duts [list $t "$t" $name [dict get $n ports] [dict get $n merge]]
        if {[dict size [dict get $n merge]]} { dict set MERGED $c $t [dict get $n merge] }
        # what-if: the same extracted netlist with the kit's PMOS device
        if {"sky130_fd_pr__pfet_01v8" in [dict get $n devs]} {
            set h [dict get $n text]
            regsub -all -nocase "(\\.subckt\\s+)$name\\M" $h "\\1${name}_hvt" h
            regsub -all -nocase {sky130_fd_pr__pfet_01v8\M(?!_)} $h sky130_fd_pr__pfet_01v8_hvt h
            lappend extra $h
            lappend duts [list ${t}h "$t with pfet_01v8_hvt (what-if)" ${name}_hvt [dict get $n ports] [dict get $n merge]]
            lappend devs sky130_fd_pr__pfet_01v8_hvt
        }
    }
    if {[dict size [dict get $KIT $kit merge]]} { dict set MERGED $c kit [dict get $KIT $kit merge] }
    lappend duts [list kit "kit" $kit [dict get $KIT $kit ports] [dict merge $kmap [dict get $KIT $kit merge]]]
    set knets [expr {$kit eq $LOADCELL ? {} : [list [dict get $KIT $kit text]]}]
    dict for {tag k} [dict get $spec others] {
        if {[dict size [dict get $KIT $k merge]]} { dict set MERGED $c $tag [dict get $KIT $k merge] }
        lappend duts [list $tag "kit $tag" $k [dict get $KIT $k ports] [dict merge $kmap [dict get $KIT $k merge]]]
        lappend devs {*}[dict get $KIT $k devs]
        lappend knets [dict get $KIT $k text]
    }
    set devs [lsort -unique $devs]
    set nets [join [concat $extra [list [dict get $KIT $LOADCELL text]] $knets] "\n"]
    foreach corner $OPT(-corners) {
        lassign [corner_vts $corner] VDD TEMP SEC
        set VDDL [dict get $spec vddl]
        # One session per input arc (the input switching, the others held); the first also
        # takes the leakage in every input state.
        set arcs [dict get $spec arcs]
        foreach arc $arcs {
            set x [dict get $arc in]
            set aspec [dict merge $spec $arc [dict create leak [expr {$arc eq [lindex $arcs 0]}]]]
            set dir $OUT/run/$c.$corner[expr {[llength $arcs] > 1 ? ".$x" : ""}]
            set names [write_deck $dir $aspec $corner $VDD $TEMP $SEC $VDDL [dict get $spec period] $devs $nets $duts full]
            lappend RUNS [dict create cell $c corner $corner dir $dir duts $duts names $names vdd $VDD \
                vin [expr {$VDDL ne "" ? $VDDL : $VDD}] mode full spec $aspec]
        }
        # Level shifters: the lowest VDDL on a 50 mV grid that still gives full swing, one
        # session per grid value (no what-if DUTs); the cycle grows 10x per 100 mV below 0.8 V.
        if {$VDDL ne ""} {
            set sd [lmap du $duts { expr {[string match *h [lindex $du 0]] ? [continue] : $du} }]
            for {set mv $SWEEP(max)} {$mv >= $SWEEP(min)} {incr mv -$SWEEP(step)} {
                set vl [expr {$mv / 1000.0}]
                set per [expr {$vl >= 0.8 ? $SWEEP(period) : $SWEEP(period) * pow(10, (0.8 - $vl) / 0.1)}]
                set dir $OUT/run/$c.$corner.vddl$mv
                set names [write_deck $dir $spec $corner $VDD $TEMP $SEC $vl $per $devs $nets $sd sweep]
                lappend RUNS [dict create cell $c corner $corner dir $dir duts $sd names $names vdd $VDD vin $vl mode sweep mv $mv]
            }
        }
    }
}
set t0 [clock milliseconds]
run_all [lmap r $RUNS { list [dict get $r dir] [sim::ngspice_cmd deck.spice] }]
set SIMTIME [expr {([clock milliseconds] - $t0) / 1000.0}]

# ------------------------------------------------------------------ parse
set RES {}   ;# cell corner tag quantity -> value (SI units)
set ARC {}   ;# cell corner tag input -> the quantities of that input's arc
set LEAK {}  ;# cell corner tag state -> {VPWR total VDDL} static currents
set SWEPT {} ;# cell corner tag mV -> 1 if full swing
set tsv {}
proc sane {what v} { if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} { fail "$what: not a number '$v'" } }
foreach r $RUNS {
    dict with r {}
    if {[catch {sim::check_log $dir/ngspice.log VS_KIT_DONE} log]} { fail "$cell $corner: $log" }
    # ngspice's note on stderr, one per op after an altered source, can land inside a printed
    # line of stdout (the log holds both): take it out whole
    regsub -all {Note: \S+: dc value used for op instead of transient time=0 value\.\n} $log "" log
    set m {}
    foreach l [split $log "\n"] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $l -> k v]} { dict set m $k $v }
    }
    foreach k $names {
        if {![dict exists $m $k]} { fail "$cell $corner: measurement $k missing ($dir/ngspice.log)" }
        sane "$cell $corner $k" [dict get $m $k]
    }
    set inv [dict get $SPEC $cell inv]
    if {$mode eq "sweep"} {
        # full swing at this VDDL: the right level before each edge, at the end, and already
        # three quarters through each half cycle (settled)
        foreach du $duts {
            set tag [lindex $du 0]
            set ok 1
            foreach k {v0 m1 v1 m2 v2} w [list $inv [expr {!$inv}] [expr {!$inv}] $inv $inv] {
                set v [dict get $m ${k}_$tag]
                if {$w ? $v < 0.9 * $vdd : $v > 0.1 * $vdd} { set ok 0 }
            }
            dict set SWEPT $cell $corner $tag $mv $ok
            lappend tsv [join [list $cell $corner $tag fullswing_vddl_$mv $ok] \t]
        }
        continue
    }
    set inv [dict get $spec inv]
    set x [dict get $spec in]
    foreach du $duts {
        set tag [lindex $du 0]
        # settled and right logic level at each sampling point, transient and DC
        set want [list $inv [expr {!$inv}] $inv]
        foreach k {v0 v1 v2} w $want {
            set v [dict get $m ${k}_$tag]
            if {$w ? $v < 0.9 * $vdd : $v > 0.1 * $vdd} { fail "$cell $corner $tag: output $k = $v V with $x switching, want logic $w (full swing, settled)" }
        }
        dict set ARC $cell $corner $tag $x [dict create \
            tplh [dict get $m [expr {$inv ? "df" : "dr"}]_$tag] \
            tphl [dict get $m [expr {$inv ? "dr" : "df"}]_$tag] \
            trise [dict get $m sr_$tag] tfall [dict get $m sf_$tag] \
            cin [expr {([dict get $m qir_$tag] - [dict get $m qif_$tag]) / 2.0 / $vin}] \
            cload [expr {(abs([dict get $m qlr_$tag]) + abs([dict get $m qlf_$tag])) / 2.0 / $vdd}] \
            energy [expr {-([dict get $m qpwr_$tag] + [dict get $m qpb_$tag]) * $vdd - ([dict exists $m qddl_$tag] ? [dict get $m qddl_$tag] * $vin : 0)}]]
        dict set RES $cell $corner $tag label [lindex $du 1]
        if {![dict get $spec leak]} continue
        dict for {st w} [dict get $spec states] {
            set v [dict get $m dcv${st}_$tag]
            if {$w ? $v < 0.9 * $vdd : $v > 0.1 * $vdd} { fail "$cell $corner $tag: DC output in input state [dict get $spec ins] = $st is $v V, want logic $w" }
            set l [expr {-[dict get $m lk${st}pwr_$tag]}]
            set vl [expr {[dict exists $m lk${st}ddl_$tag] ? -[dict get $m lk${st}ddl_$tag] : ""}]
            dict set LEAK $cell $corner $tag $st [list $l [expr {$l - [dict get $m lk${st}pb_$tag] + ($vl eq "" ? 0 : $vl)}] $vl]
        }
    }
}
# Per cell, corner and DUT: a single-input cell's numbers as measured (leak0/leak1: A=0/A=1);
# a gate's the mean over its arcs (delays, slews, Cin, load, energy) and over its input states
# (leak: VPWR, leakt: VPWR + VPB), each arc's and state's own numbers beside them.
proc mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
dict for {cell cs} $ARC {
    set multi [expr {[llength [dict get $SPEC $cell ins]] > 1}]
    dict for {corner ts} $cs {
        dict for {tag arcs} $ts {
            set out {}
            foreach q {tplh tphl trise tfall cin cload energy} {
                dict set out $q [mean [lmap {x a} $arcs { dict get $a $q }]]
            }
            set lk [dict get $LEAK $cell $corner $tag]
            if {$multi} {
                dict set out leak [mean [lmap {st l} $lk { lindex $l 0 }]]
                dict set out leakt [mean [lmap {st l} $lk { lindex $l 1 }]]
            } else {
                dict for {st l} $lk {
                    lassign $l v vt vl
                    dict set out leak$st $v
                    dict set out leak${st}t $vt
                    if {$vl ne ""} { dict set out leak${st}l $vl }
                }
                # the order the report and the tests have always read
                set out [dict merge [dict create tplh {} tphl {} trise {} tfall {} cin {} cload {} energy {} leak0 {} leak1 {} leak0t {} leak1t {}] $out]
            }
            dict for {q v} $out {
                dict set RES $cell $corner $tag $q $v
                lappend tsv [join [list $cell $corner $tag $q [format %.6g $v]] \t]
            }
            if {!$multi} continue
            dict for {x a} $arcs {
                dict for {q v} $a { lappend tsv [join [list $cell $corner $tag $q.$x [format %.6g $v]] \t] }
            }
            dict for {st l} $lk {
                lappend tsv [join [list $cell $corner $tag leak.$st [format %.6g [lindex $l 0]]] \t]
                lappend tsv [join [list $cell $corner $tag leakt.$st [format %.6g [lindex $l 1]]] \t]
            }
        }
    }
}
# lowest VDDL of the grid from which every higher grid value gives full swing
dict for {cell cs} $SWEPT {
    dict for {corner ts} $cs {
        dict for {tag g} $ts {
            set low {}
            foreach mv [lsort -integer -decreasing [dict keys $g]] {
                if {![dict get $g $mv]} break
                set low $mv
            }
            if {$low eq ""} { fail "$cell $corner $tag: no full swing even at VDDL [expr {$SWEEP(max) / 1000.0}] V" }
            dict set RES $cell $corner $tag vddlmin [expr {$low / 1000.0}]
            lappend tsv [join [list $cell $corner $tag vddlmin [expr {$low / 1000.0}]] \t]
        }
    }
}
sim::writefile $OUT/results.tsv "[join $tsv \n]\n"

# The DUT tag a DUT's ratios are taken to: the kit cell of its template's library (-vs), else hd's.
proc reftag {cell tag} {
    if {$tag in [concat kit [dict keys [dict get $::SPEC $cell others]]]} { return $tag }
    set t [expr {[dict exists $::VS $tag] ? $tag : [string range $tag 0 end-1]}]
    set r [dict get $::KITLIB [dict get $::VS $t] tag]
    expr {[dict exists $::SPEC $cell others $r] ? $r : "kit"}
}
proc iskit {cell tag} { expr {[reftag $cell $tag] eq $tag} }
# ------------------------------------------------------------------ sanity
proc sanity {} {
    global RES SPEC
    dict for {cell cs} $RES {
        dict for {corner ts} $cs {
            dict for {tag q} $ts {
                set k [dict get $ts [reftag $cell $tag]]
                set lq [expr {[dict exists $q leakt] ? {leak leakt} : {leak0 leak1 leak0t leak1t}}]
                foreach n [concat {tplh tphl trise tfall cin cload energy} $lq] {
                    set v [dict get $q $n]
                    if {$v <= 0} { fail "$cell $corner $tag: $n = $v is not > 0" }
                }
                # the load must look like 4 inv_1 gates (about 9 fF)
                set cl [dict get $q cload]
                if {$cl < 4e-15 || $cl > 20e-15} { fail "$cell $corner $tag: effective load [expr {$cl * 1e15}] fF, expected about 9 fF" }
                foreach n {tplh tphl trise tfall cin energy} {
                    set r [expr {[dict get $q $n] / [dict get $k $n]}]
                    if {$r < 0.2 || $r > 5} { fail "$cell $corner $tag: $n ratio to kit [format %.3g $r] outside 0.2..5 (ours [dict get $q $n], kit [dict get $k $n])" }
                }
                foreach n {tplh tphl trise tfall} {
                    set P [dict get $SPEC $cell period]
                    if {[dict get $q $n] > $P / 4} { fail "$cell $corner $tag: $n = [dict get $q $n] s is absurd for a period of $P s" }
                }
                # a gate: every arc's own numbers too
                if {[llength [dict get $SPEC $cell ins]] < 2} continue
                dict for {x a} [dict get $::ARC $cell $corner $tag] {
                    set ka [dict get $::ARC $cell $corner [reftag $cell $tag] $x]
                    dict for {n v} $a {
                        if {$v <= 0} { fail "$cell $corner $tag: $n of input $x = $v is not > 0" }
                        set r [expr {$v / [dict get $ka $n]}]
                        if {$n ne "cload" && ($r < 0.2 || $r > 5)} { fail "$cell $corner $tag: $n of input $x ratio to kit [format %.3g $r] outside 0.2..5 (ours $v, kit [dict get $ka $n])" }
                        if {$n in {tplh tphl trise tfall} && $v > [dict get $SPEC $cell period] / 4} { fail "$cell $corner $tag: $n of input $x = $v s is absurd" }
                    }
                }
            }
        }
    }
}
sanity

# ------------------------------------------------------------------ report
proc cellfmt {v scale digits {ratio {}}} {
    set s [format "%.${digits}f" [expr {$v * $scale}]]
    if {$ratio ne ""} { append s " ([format %.2f $ratio]x)" }
    return $s
}
set cmd "tclsh bench/vs_kit.tcl"
if {$OPT(-templates) ne "ds272 ds333"} { append cmd " -templates [list $OPT(-templates)]" }
if {$OPT(-corners) ne "tt ss"} { append cmd " -corners [list $OPT(-corners)]" }
foreach {t d} $EXT { append cmd " -ext $t=$d" }
if {$OPT(-vs) ne "ds333=hs"} { append cmd " -vs [list $OPT(-vs)]" }
append cmd " [join $CELLS]"
set R {}
set LIBS [lsort -unique [concat hd [dict values $VS]]]
lappend R "# drawshift cells vs [join [lmap l $LIBS {string cat sky130_fd_sc_$l}] { and }] (post-extraction, ngspice)" ""
lappend R "Produced by \`$cmd > reports/vs_kit.md\` (bench: bench/vs_kit.tcl; work files under [file tail [file dirname $OUT]]/[file tail $OUT]/). Do not edit by hand."
lappend R "" "## Bench"
lappend R "- Ours: \`build/<T>/ext/<prefix><cell>_pex.spice\` (Magic, C-only parasitics). Kit: the same cell extracted from the kit GDS at run time by \`bench/extract_kit_cell.sh\` the same way (C-only); hs cells from \`\$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds\` (OpenROAD-flow-scripts; hs is not in the kit under PDK_ROOT)."
lappend R "- One ngspice session (ngspice -b, [exec ngspice --version | grep -o {ngspice-[0-9]*} | head -1]) per cell and corner holds every DUT of the row: ours in each template, the kit cell, and the what-if. All DUTs are driven by one shared source and measured by the same .meas lines."
lappend R "- Models: the kit's combined \`sky130.lib.spice\`, section tt or ss, trimmed at run time to the devices used (those the netlists name), written under the work folder. Options: gear, gmin 1e-15, abstol 1e-15, reltol 1e-4, time step <= 2 ps; the leakage operating points at gmin [sim::leak_gmin] (sim/sim.tcl LEAK_GMIN: converged, issue 26)."
lappend R "- Corners: tt = 1.80 V, 25 C, section tt; ss = 1.60 V, 100 C, section ss. Level shifters: input and VDDL (kit: LOWLVPWR) at the nominal VDDL the cell description states (\`tclsh tcl/cells.tcl get <cell> vddl nominal\`), VPWR at the corner's VDD; the energy adds the VDDL charge x VDDL and the leakage totals add the VDDL current."
lappend R "- Input: ideal linear ramp from the shared source, 10-90 % in 50 ps (0-100 % in 62.5 ps), rising at [format %g [expr {$PERIOD / 4 * 1e9}]] ns and falling at [format %g [expr {3 * $PERIOD / 4 * 1e9}]] ns of a [format %g [expr {$PERIOD * 1e9}]] ns cycle; level shifters: [format %g [expr {$PERIOD_LS / 4 * 1e9}]] ns and [format %g [expr {3 * $PERIOD_LS / 4 * 1e9}]] ns of a [format %g [expr {$PERIOD_LS * 1e9}]] ns cycle (with a 4 ns cycle the falling output of the hvt what-if of ls_conv_lh_1 at ss had not reached 10 % of VPWR when the cycle ended; its tpHL is in the ss table; the longer cycle applies to every DUT of a level shifter); gates of several inputs: [format %g [expr {$PERIOD_GATE / 4 * 1e9}]] ns and [format %g [expr {3 * $PERIOD_GATE / 4 * 1e9}]] ns of a [format %g [expr {$PERIOD_GATE * 1e9}]] ns cycle (with 4 ns, three hvt PMOS in series, nor3_1's, ours and hd's alike, had reached only 87 % of VPWR at ss when the cycle ended). A 0 V source per DUT senses the input charge."
lappend R "- Load: $NLOAD real kit inv_1 gates (extracted) on a separate supply, behind a 0 V sense source. \"Load C\" is the charge they draw per output edge / VDD (mean of both edges); it is the same load for every DUT."
lappend R "- Delays tpLH / tpHL: 50 % of the input to 50 % of the output (LH = output rising). Slews: 10-90 % of VDD on the output."
lappend R "- Cin: charge drawn by the input pin over each half cycle (edge plus settling, Miller included, output loaded) / input swing, mean of rise and fall."
lappend R "- Energy per cycle: charge delivered by the DUT's VPWR and VPB sources over the whole cycle (one rising and one falling input edge, starting and ending settled) times VDD, plus for level shifters the VDDL charge times VDDL; nothing is subtracted (it includes charging the load gates, short-circuit current and leakage over the cycle); the energy the input source delivers is not counted."
lappend R "- Leakage: DC operating point with the input held low (A=0) and high (A=1); current from VPWR alone and from VPWR plus VPB (the input pin's gate current is not included). Before every number is taken, the output must be settled at the right full-swing level (>= 90 % / <= 10 % of VDD) as the Verilog model (cells/<cell>/model.v, Icarus) says; a missing measurement stops the bench."
lappend R "- Multi-input gates: one session per input (arc): that input driven by the ramp, each other input held by a DC source at its value in the first input state (inputs in pin order, first most significant) in which the output follows the switching input, i.e. at non-controlling values (a21oi_1's A1: A2 = 1, B1 = 0; the arcs are listed with the tables). Delays, slews, Cin (of the switching pin) and energy are taken per arc as above; the tables give their means over the arcs and each arc's delays. Leakage: a DC operating point in every input state (each checked against the model), the mean over the states. The mean delay, (tpLH + tpHL) / 2, is the figure of the parity issue."
lappend R "- Device types: each template's default flavours (templates/<T>.tcl vt): ds272 pfet_01v8_hvt and nfet_01v8 as the kit's hd cells, ds333 pfet_01v8 and nfet_01v8_lvt as hs. A row \"<T> hvt what-if\" appears only for a template whose PMOS are standard-Vt: its extracted netlist with every pfet_01v8 swapped for pfet_01v8_hvt, to separate the device choice from the layout; it is not a cell we build."
lappend R "- Sanity (stops the bench): every number finite and > 0, the load 4..20 fF, delays and slews below a quarter of the cycle, and ours / kit within 0.2x..5x for delay, slew, Cin and energy. The same bounds hold for every cell, the level shifter against the kit's double-height buffered lsbuf included (its ratios all fall inside)."
lappend R "- Ratios in parentheses are ours / kit of the same corner, the kit cell being that of the library the template is compared with ([join [lmap {t l} $VS {string cat "$t: $l"}] {, }]; hd where the cell has no counterpart there)."
lappend R "" "Area (LEF SIZE; hd from \`\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef\`, hs from \`\$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef\`):" ""
lappend R "| cell | [join [lmap t $OPT(-templates) {string cat "$t W x H, um2"}] { | }] | [join [lmap l $LIBS {string cat "$l W x H, um2"}] { | }] |"
lappend R "|---[string repeat |--- [llength $OPT(-templates)]][string repeat |--- [llength $LIBS]]|"
# single-input cells (the tables above) and multi-input gates (their own tables)
set SINGLE [lmap c $CELLS { expr {[llength [dict get $SPEC $c ins]] == 1 ? $c : [continue]} }]
set GATES [lmap c $CELLS { expr {[llength [dict get $SPEC $c ins]] > 1 ? $c : [continue]} }]
proc kitcell {c l} {
    if {$l eq "hd"} { return [dict get $::SPEC $c kit] }
    set tag [dict get $::KITLIB $l tag]
    expr {[dict exists $::SPEC $c others $tag] ? [dict get $::SPEC $c others $tag] : ""}
}
foreach c $CELLS {
    set ka {}
    set krow ""
    foreach l $LIBS {
        set k [kitcell $c $l]
        if {$k eq ""} { append krow " | -"; continue }
        lassign [lef_wh [dict get $KITLIB $l lef] $k] kw kh
        dict set ka $l [expr {$kw * $kh}]
        append krow " | [format %.3f $kw] x [format %.3f $kh] = [format %.3f [dict get $ka $l]]"
    }
    set row "| $c"
    foreach t $OPT(-templates) {
        set o [dict get $SPEC $c ours $t]
        lassign [lef_wh [dict get $o lef] [dict get $o prefix]$c] w h
        set a [expr {$w * $h}]
        set l [expr {[dict exists $ka [dict get $VS $t]] ? [dict get $VS $t] : "hd"}]
        append row " | $w x $h = [format %.3f $a] ([format %.2f [expr {$a / [dict get $ka $l]}]]x)"
    }
    lappend R "$row$krow |"
}
foreach corner $OPT(-corners) {
    lassign [corner_vts $corner] VDD TEMP SEC
    lappend R "" "## $corner: $VDD V, $TEMP C, models section $SEC" ""
    lappend R "| cell | DUT | Cin fF | Load C fF | tpLH ps | tpHL ps | rise ps | fall ps | energy/cycle fJ |"
    lappend R "|---|---|---|---|---|---|---|---|---|"
    foreach c $SINGLE {
        set ts [dict get $RES $c $corner]
        foreach tag [concat [dict keys $ts]] {
            if {[iskit $c $tag]} continue
            set k [dict get $ts [reftag $c $tag]]
            set q [dict get $ts $tag]
            set lab [expr {[string match *h $tag] ? "[string range $tag 0 end-1] hvt what-if" : $tag}]
            set row "| $c | $lab"
            foreach n {cin cload tplh tphl trise tfall energy} s {1e15 1e15 1e12 1e12 1e12 1e12 1e15} dg {3 2 1 1 1 1 2} {
                append row " | [cellfmt [dict get $q $n] $s $dg [expr {$n eq "cload" ? "" : [dict get $q $n] / [dict get $k $n]}]]"
            }
            lappend R "$row |"
        }
        foreach l $LIBS {
            set kc [kitcell $c $l]
            if {$kc eq ""} continue
            set k [dict get $ts [dict get $KITLIB $l tag]]
            set row "| $c | **kit** $kc"
            foreach n {cin cload tplh tphl trise tfall energy} s {1e15 1e15 1e12 1e12 1e12 1e12 1e15} dg {3 2 1 1 1 1 2} {
                append row " | [cellfmt [dict get $k $n] $s $dg]"
            }
            lappend R "$row |"
        }
    }
    lappend R "" "Static leakage, $corner, pA (ratio to the kit cell in the same state). VPWR: current from VPWR only; +VPB: VPWR plus VPB (the PMOS drain junctions), the whole supply current:" ""
    lappend R "| cell | DUT | A=0 VPWR | A=0 VPWR+VPB | A=1 VPWR | A=1 VPWR+VPB |"
    lappend R "|---|---|---|---|---|---|"
    foreach c $SINGLE {
        set ts [dict get $RES $c $corner]
        dict for {tag q} $ts {
            if {[iskit $c $tag]} continue
            set k [dict get $ts [reftag $c $tag]]
            set lab [expr {[string match *h $tag] ? "[string range $tag 0 end-1] hvt what-if" : $tag}]
            set row "| $c | $lab"
            foreach n {leak0 leak0t leak1 leak1t} { append row " | [cellfmt [dict get $q $n] 1e12 3 [expr {[dict get $q $n] / [dict get $k $n]}]]" }
            lappend R "$row |"
        }
        foreach l $LIBS {
            set kc [kitcell $c $l]
            if {$kc eq ""} continue
            set k [dict get $ts [dict get $KITLIB $l tag]]
            set row "| $c | **kit**[expr {[llength $LIBS] > 1 ? " $l" : ""}]"
            foreach n {leak0 leak0t leak1 leak1t} { append row " | [cellfmt [dict get $k $n] 1e12 3]" }
            lappend R "$row |"
        }
    }
    # multi-input gates: means over the input arcs and the input states, each arc beside them
    if {[llength $GATES]} {
        lappend R "" "Multi-input gates, $corner: each input switching in turn with the others held where the output follows it (arcs below); Cin, delays, slews and energy are the means over the arcs, the mean delay (tpLH + tpHL) / 2 of those means, the leakage the mean over every input state (VPWR + VPB, pA). Ratios to the kit cell of the template's library:" ""
        lappend R "| cell | DUT | Cin fF | Load C fF | tpLH ps | tpHL ps | mean delay ps | rise ps | fall ps | energy/cycle fJ | leakage pA |"
        lappend R "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach c $GATES {
            set ts [dict get $RES $c $corner]
            foreach tag [dict keys $ts] {
                set q [dict get $ts $tag]
                set kitrow [iskit $c $tag]
                set k [dict get $ts [reftag $c $tag]]
                set lab [expr {$kitrow ? "**kit** [dict get $q label]" : [string match *h $tag] ? "[string range $tag 0 end-1] hvt what-if" : $tag}]
                if {$kitrow} { set lab "**kit** [expr {$tag eq "kit" ? [dict get $SPEC $c kit] : [dict get $SPEC $c others $tag]}]" }
                dict set q mdelay [expr {([dict get $q tplh] + [dict get $q tphl]) / 2.0}]
                dict set k mdelay [expr {([dict get $k tplh] + [dict get $k tphl]) / 2.0}]
                set row "| $c | $lab"
                foreach n {cin cload tplh tphl mdelay trise tfall energy leakt} sc {1e15 1e15 1e12 1e12 1e12 1e12 1e12 1e15 1e12} dg {3 2 1 1 1 1 1 2 2} {
                    append row " | [cellfmt [dict get $q $n] $sc $dg [expr {$kitrow || $n eq "cload" ? "" : [dict get $q $n] / [dict get $k $n]}]]"
                }
                lappend R "$row |"
            }
        }
        lappend R "" "Arcs of the multi-input gates, $corner: the switching input, the others' values, and that arc's tpLH / tpHL in ps (output rising / falling) per DUT:" ""
        lappend R "| cell | arc | [join [lmap l [concat $OPT(-templates) $LIBS] {string cat $l}] { | }] |"
        lappend R "|---|---[string repeat |--- [llength [concat $OPT(-templates) $LIBS]]]|"
        foreach c $GATES {
            foreach arc [dict get $SPEC $c arcs] {
                set x [dict get $arc in]
                set row "| $c | $x ([join [lmap {p v} [dict get $arc side] {string cat $p=$v}] {, }])"
                foreach tag [concat $OPT(-templates) [lmap l $LIBS {dict get $KITLIB $l tag}]] {
                    if {![dict exists $ARC $c $corner $tag $x]} { append row " | -"; continue }
                    set a [dict get $ARC $c $corner $tag $x]
                    append row " | [format %.1f [expr {[dict get $a tplh] * 1e12}]] / [format %.1f [expr {[dict get $a tphl] * 1e12}]]"
                }
                lappend R "$row |"
            }
        }
    }
    # level shifters: the VDDL share of the totals above
    set lsc [lmap c $CELLS { expr {[dict get $SPEC $c vddl] eq "" ? [continue] : $c} }]
    if {[llength $lsc]} {
        lappend R "" "VDDL current of the level shifters, $corner, pA (included in the VPWR+VPB totals above):" ""
        lappend R "| cell | DUT | A=0 VDDL | A=1 VDDL |" "|---|---|---|---|"
        foreach c $lsc {
            set ts [dict get $RES $c $corner]
            set k [dict get $ts kit]
            dict for {tag q} $ts {
                set lab [expr {$tag eq "kit" ? "**kit**" : [string match *h $tag] ? "[string range $tag 0 end-1] hvt what-if" : $tag}]
                set row "| $c | $lab"
                foreach n {leak0l leak1l} { append row " | [cellfmt [dict get $q $n] 1e12 3 [expr {$tag eq "kit" ? "" : [dict get $q $n] / [dict get $k $n]}]]" }
                lappend R "$row |"
            }
        }
    }
    # ports the extraction made one net: their currents cannot be told apart
    dict for {c m} $MERGED {
        set by {}
        dict for {tag pm} $m { dict lappend by [join [lmap {a b} $pm {string cat "$a-$b"}] ", "] [expr {$tag eq "kit" ? "kit" : [iskit $c $tag] ? "kit $tag" : "$tag (and its what-if)"}] }
        dict for {what tags} $by {
            lappend R "" "Note: the extracted netlist of $c, [join $tags {, }], joins $what into one net each (Magic writes a zero-ohm resistor between the ports: the cell has its own well ties). Each pair is driven by one source, so there the \"VPWR\" columns already include the VPB current."
        }
    }
}
if {[dict size $SWEPT]} {
    lappend R "" "## Level shifters: lowest VDDL with full swing" ""
    lappend R "Input swing VDDL, output judged against VPWR: the lowest VDDL of a [expr {$SWEEP(step)}] mV grid ([expr {$SWEEP(max) / 1000.0}] V down to [expr {$SWEEP(min) / 1000.0}] V) at which, for it and every higher grid value, the output is >= 90 % / <= 10 % of VPWR before each input edge, at the end of the cycle and already three quarters through each half cycle; the cycle is [expr {$SWEEP(period) * 1e9}] ns at VDDL >= 0.8 V and 10x longer per 100 mV below (so this is the swing reached within that time, not a delay figure). The tables above are at the nominal VDDL ([join [lsort -unique [lmap c $CELLS {expr {[dict get $SPEC $c vddl] eq "" ? [continue] : [dict get $SPEC $c vddl]}}]] ,] V)." ""
    lappend R "Columns \"also\": lower grid values that give full swing again below a failing one (the cycle, 10x longer per 100 mV, outgrows the switching time there); they do not count for the lowest VDDL. \"stated min\": \`vddl min\` of cells/<cell>/manifest.tcl (the range make check verifies, with its own cycle)." ""
    lappend R "| cell | DUT | stated min | [join [lmap c $OPT(-corners) {string cat "$c lowest | $c also"}] { | }] |"
    lappend R "|---|---|---[string repeat |---|--- [llength $OPT(-corners)]]|"
    dict for {cell cs} $SWEPT {
        set smin [expr {[catch {dict get [ds::cells::manifest $cell] vddl min} v] ? "-" : "$v V"}]
        foreach tag [dict keys [dict get $cs [lindex $OPT(-corners) 0]]] {
            set lab [expr {$tag eq "kit" ? "**kit** [dict get $SPEC $cell kit]" : $tag}]
            set row "| $cell | $lab | [expr {$tag eq "kit" ? "-" : $smin}]"
            foreach corner $OPT(-corners) {
                set low [expr {round([dict get $RES $cell $corner $tag vddlmin] * 1000)}]
                set g [dict get $cs $corner $tag]
                set also [lmap mv [lsort -integer -decreasing [dict keys $g]] { expr {$mv < $low && [dict get $g $mv] ? [format %.2f [expr {$mv / 1000.0}]] : [continue]} }]
                append row " | [format %.2f [expr {$low / 1000.0}]] V | [expr {[llength $also] ? "[join $also {, }] V" : "-"}]"
            }
            lappend R "$row |"
        }
    }
}
# run time to stderr: the report stays the same from run to run
puts stderr "vs_kit: ngspice time for [llength $RUNS] sessions ($OPT(-jobs) in parallel): [format %.1f $SIMTIME] s"
puts [join $R \n]
