# sim.tcl -- the one simulation layer of drawshift (sourced; namespace sim). Every ngspice
# driver (Liberty characterizer and re-simulation, model check, DC test, benches) takes its
# files, netlist clean-up, .subckt parsing, corners, model deck, ngspice runs and Verilog
# ports from here, so that a fix or a new corner is made once.
namespace eval sim {
    # Corners: kit model section, supply, temperature, low supply of level shifters, and the
    # Liberty-style name (the kit's Liberty of the same conditions has it too).
    # ss VDDL: 1.08 V = 1.2 V - 10 %, the same derating as VPWR (1.80 -> 1.60, -11 %);
    # ff VDDL: 1.32 V = 1.2 V + 10 % (VPWR 1.80 -> 1.95, +8 %).
    # ss_cold: slow devices at -40 C, where threshold voltages are highest: the weakest gate
    # drive for low-swing inputs (a level shifter's VDDL side).
    # tt_lv: typical devices at 1.20 V, the VDDL domain's own supply (the two-supply block's
    # cells there run from VDDL); the kit has no 1.20 V library, so the kit grid (slews and
    # loads of the Liberty tables) is the one of the corner named by `grid`.
    # *_vddl06: level shifters fed from a near-threshold domain, VDDL 0.60 V at the supply and
    # temperature of tt, ss and ff; their table grid is that of the corner named by `grid`
    # (the kit has no library at these conditions).
    variable CORNERS {
        tt      {section tt vdd 1.80 temp 25  vddl 1.20 name tt_025C_1v80}
        ss      {section ss vdd 1.60 temp 100 vddl 1.08 name ss_100C_1v60}
        ff      {section ff vdd 1.95 temp -40 vddl 1.32 name ff_n40C_1v95}
        ss_cold {section ss vdd 1.60 temp -40 vddl 1.08 name ss_n40C_1v60}
        tt_lv   {section tt vdd 1.20 temp 25  vddl 1.20 name tt_025C_1v20 grid tt}
        tt_vddl06 {section tt vdd 1.80 temp 25  vddl 0.60 name tt_025C_1v80_vddl0v60 grid tt}
        ss_vddl06 {section ss vdd 1.60 temp 100 vddl 0.60 name ss_100C_1v60_vddl0v60 grid ss}
        ff_vddl06 {section ff vdd 1.95 temp -40 vddl 0.60 name ff_n40C_1v95_vddl0v60 grid ff}
    }
    variable SUPPLY_PINS {VPWR VGND VPB VNB VDDL}

    # A log line that means ngspice failed (lines matching the caller's allow regexp excepted).
    variable ERROR_RE {error|fatal|could not|unknown subckt|not found|timestep too small|singular|aborted|no such vector|unrecognized|can't find|failed}
    # ngspice's harmless banner lines that contain a word of the above
    variable BANNER_RE {^\s*(Note|Warning): .*no error}
    # ngspice's operating-point fallbacks: at a low gmin (LEAK_GMIN) its first tries may fail and
    # a later one (true gmin stepping, source stepping, its transient op) succeed. Harmless: when
    # all fail the analysis stops with an error ("... aborted") and its results are missing.
    variable STEPPING_RE {^Warning: (Dynamic gmin|True gmin|source) stepping failed$}

    # Leakage (issue 26). ngspice's gmin (default 1e-12 S) is a conductance it puts across every
    # device junction to help convergence, no part of the kit's models: each reverse-biased
    # junction then draws gmin x V, which at 1e-12 S was most of a cell's leakage (ds272 inv_1 tt,
    # A=0: 3.445 pW, of which 1e-12 x 1.8 x 1.8 = 3.24 pW is gmin's; 0.205 pW converged). Every
    # leakage measurement (characterizer, re-simulation, benches) runs at LEAK_GMIN, low enough
    # that a further 10x moves no figure by more than a tenth of the re-simulation's 10 %, or
    # than its 1 fW floor (inv_1 ff -40 C, A=0, the lowest leakage: 6.20 fW at 1e-17, 6.16 at
    # 1e-18 and 1e-19: `tclsh views/liberty/characterize.tcl cell ds272 inv_1 ff OUT leak=1
    # gmin=G`, OUT/inv_1/leak0.log; the re-simulation checks every figure so). Lower is worse:
    # at 1e-19 and 1e-20 ngspice found no DC point for some cells at ff -40 C (a node between
    # two off hvt PMOS), and at 1e-16 a level shifter's figure was still 7 % off. Other analyses
    # keep ngspice's default: a pA conductance is nothing to a delay or an edge's energy.
    variable LEAK_GMIN 1e-17
    # a resistor line of value 0 (sim::drop_zero_ohm)
    variable ZERO_OHM_RE {^\s*(r\S*\s+(\S+)\s+(\S+))\s+0(\.0*)?\s*$}
}

# ---------------------------------------------------------------- files
proc sim::readfile {f} { set fh [open $f r]; set d [read $fh]; close $fh; return $d }
proc sim::writefile {f d} { set fh [open $f w]; puts -nonewline $fh $d; close $fh }

# ---------------------------------------------------------------- corners
proc sim::corner {c} {
    variable CORNERS
    if {![dict exists $CORNERS $c]} { return -code error "unknown corner '$c' (known: [dict keys $CORNERS])" }
    return [dict get $CORNERS $c]
}
proc sim::corner_names {} { variable CORNERS; dict keys $CORNERS }
# The corner key of a Liberty-style name (ss_100C_1v60 -> ss).
proc sim::corner_of_name {name} {
    variable CORNERS
    dict for {k c} $CORNERS { if {[dict get $c name] eq $name} { return $k } }
    return -code error "no corner named '$name'"
}

# ---------------------------------------------------------------- netlists
# Magic tags some capacitors with a trailing "**FLOATING": ngspice rejects an inline "**".
# With COUNTVAR, the number of comments removed is stored there.
proc sim::spice_clean {text {countvar ""}} {
    set n [regsub -all -line {[ \t]+\*\*[^\n]*$} $text "" text]
    if {$countvar ne ""} { upvar 1 $countvar c; set c $n }
    return $text
}
# Lines with '+' continuations joined and comment lines dropped.
proc sim::spice_lines {text} {
    set out {}
    foreach l [split [string map {"\r" ""} $text] "\n"] {
        if {[regexp {^\s*\*} $l]} continue
        if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $out]} { lset out end "[lindex $out end] $rest"; continue }
        lappend out $l
    }
    return $out
}
# Ports of .subckt NAME and the device models (sorted, lower case) instantiated in the file.
proc sim::subckt_info {text name} {
    set ports {}; set found 0; set devs {}
    foreach l [spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $name]} {
            incr found
            foreach p [lrange $w 2 end] { if {[string first = $p] >= 0} break; lappend ports $p }
        } elseif {[string index $k 0] eq "x"} {
            set np [lmap t [lrange $w 1 end] { if {[string first = $t] >= 0} continue; set t }]
            if {[llength $np]} { dict set devs [string tolower [lindex $np end]] 1 }
        }
    }
    if {!$found} { return -code error "no '.subckt $name'" }
    if {$found > 1} { return -code error ".subckt $name defined $found times" }
    return [list $ports [lsort [dict keys $devs]]]
}
# Zero-ohm resistors: Magic writes "R0 VPWR VPB 0" where two ports are one net (a cell with its
# own well ties). ngspice turns 0 ohm into 1e-12 ohm, which between two ideal sources makes
# the split of their currents noise (ZERO_OHM_RE).
# The text without them, and the joined pairs {a b ...}: the caller drives both from one source.
proc sim::drop_zero_ohm {text} {
    variable ZERO_OHM_RE
    set keep {}; set pairs {}
    foreach l [split $text "\n"] {
        if {[regexp -nocase $ZERO_OHM_RE $l -> - a b]} { lappend pairs $a $b; continue }
        lappend keep $l
    }
    return [list [join $keep "\n"] $pairs]
}
# The text with them set to OHMS (the joins stay: a short that is the point of a test).
proc sim::zero_ohm_to {text ohms} {
    variable ZERO_OHM_RE
    return [join [lmap l [split $text "\n"] {
        if {[regexp -nocase $ZERO_OHM_RE $l -> head]} { string cat $head " " $ohms } else { set l }
    }] "\n"]
}

# Internal nets of .subckt NAME (every node of its devices that is not a port), in order: the
# nodes a held state's DC point is seeded on (.nodeset of v(<instance>.<net>)).
proc sim::subckt_nets {text name} {
    lassign [subckt_info $text $name] ports
    set nets {}; set in 0
    foreach l [spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [string equal -nocase [lindex $w 1] $name]; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in} continue
        set t [lmap x [lrange $w 1 end] { if {[string first = $x] >= 0} continue; set x }]
        # X: every token but the subckt (model) name; two-terminal elements: their two nodes
        switch -glob -- $k { x* { set t [lrange $t 0 end-1] } c* - r* - d* - l* { set t [lrange $t 0 1] } default continue }
        foreach n $t { if {$n ni $ports && $n ni $nets && $n ne "0"} { lappend nets $n } }
    }
    return $nets
}

# ---------------------------------------------------------------- leakage
# The gmin of every leakage measurement (LEAK_GMIN), times FACTOR (the re-simulation's own
# convergence check runs at LEAK_GMIN / 10 too).
proc sim::leak_gmin {{factor 1}} { variable LEAK_GMIN; format %.3g [expr {$LEAK_GMIN * $factor}] }
# The control line that sets it before a session's leakage ops (after its other analyses).
proc sim::leak_cmd {{factor 1}} { return "option gmin=[leak_gmin $factor]" }
# Leakage DC points of one circuit. DECK: the model deck, the circuit (one instance of the
# cell) and its DC sources (no .control); STATES: dicts of key (a name), set {source volts ..}
# (the DC sources' values in that state, by alter) and optionally seed {node volts ..} (.nodeset:
# where a stored state is to be picked, released after the first solution); MEAS {name
# expression ..}, evaluated at each solution. Each state is solved at LEAK_GMIN x each factor
# of FACTORS. States without a seed are the runs of one session; a state with one has a session
# of its own (a .nodeset holds for the whole session).
# One instance solved per op, not one per state in one deck: at ff -40 C ngspice's op at
# LEAK_GMIN found no solution for some cells (a node between two off transistors), went
# through its fallbacks, and ended every instance of the deck on its transient op, which is
# not settled there (ds272 nor3_1, inputs 100: 3.85 pW against 0.160 solved alone).
# method=gear: where that fallback still serves one instance, it ends settled (with ngspice's
# default trapezoidal rule it ended ringing: nor3_1 at 1e-17, inputs 111, 7.8 nW for 9.44 pW).
# Files DIR/NAME<i>.spice and .log. Returns a dict factor -> key -> name -> value.
proc sim::leak_dc {dir name deck states meas {factors 1}} {
    set plain {}; set groups {}
    foreach st $states {
        if {[dict exists $st seed] && [dict size [dict get $st seed]]} { lappend groups [list $st] } else { lappend plain $st }
    }
    if {[llength $plain]} { set groups [linsert $groups 0 $plain] }
    set out [dict create]; set i 0
    foreach grp $groups {
        set d [concat $deck [list ".options method=gear"]]
        if {[dict exists [lindex $grp 0] seed]} { dict for {n v} [dict get [lindex $grp 0] seed] { lappend d ".nodeset v($n)=$v" } }
        lappend d ".control" "set noaskquit" "option numdgt=10"
        foreach st $grp {
            set k [dict get $st key]
            dict for {src v} [dict get $st set] { lappend d "alter $src dc=$v" }
            foreach f $factors {
                lappend d [leak_cmd $f] "op"
                foreach {m e} $meas { lappend d "let ${k}_$m = $e" "echo MEAS $f $k $m \$&${k}_$m" }
                lappend d "destroy all"
            }
        }
        lappend d "echo LEAK_DC_DONE" "quit" ".endc" ".end"
        writefile [file join $dir $name$i.spice] "[join $d \n]\n"
        set log [run_ngspice $dir $name$i.spice LEAK_DC_DONE]
        file rename -force [file join $dir ngspice.log] [file join $dir $name$i.log]
        foreach l [split $log "\n"] { if {[regexp {^MEAS (\S+) (\S+) (\S+) ([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*$} $l -> f k m v]} { dict set out $f $k $m $v } }
        incr i
    }
    foreach f $factors { foreach st $states { foreach {m e} $meas {
        if {![dict exists $out $f [dict get $st key] $m]} { return -code error "leak_dc: no $m of state [dict get $st key] at gmin x $f (logs [file join $dir $name]*.log)" }
    } } }
    return $out
}
# Converged in gmin: the figure at LEAK_GMIN (A) and at a tenth of it (B) differ by no more than
# a tenth of the relative tolerance REL the figure is judged with, or than its absolute FLOOR
# (below which two figures count as equal anyway). Measured over every state of every library
# (`tclsh checks/liberty_resim.tcl LIB OUT what=leak`, OUT/<cell>/leak_dc0.log): at most 0.73 %
# (ds333 ls_dcl_lh_1 ff, A=0, 16.3 nW), or 0.15 fW on states of a few fW at ff -40 C (up to 2 %:
# ds272 nand3_1 ff, inputs 011, 4.70 fW).
proc sim::leak_converged {a b rel floor} { expr {abs($a - $b) <= max(0.1 * $rel * abs($b), $floor)} }

# ---------------------------------------------------------------- model deck
proc sim::kit_libdir {} { file join $::env(PDK_ROOT) sky130A libs.tech combined }
proc sim::kit_lib {} { file join [kit_libdir] sky130.lib.spice }
proc sim::lib_section {libfile section} {
    set out {}; set on 0
    foreach l [split [readfile $libfile] "\n"] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*$" $l]} { set on 1; continue }
        if {$on && [regexp -nocase {^\s*\.endl} $l]} { return $out }
        if {$on} { lappend out $l }
    }
    return -code error "section '$section' not found in $libfile"
}
# ngspice reads .spiceinit from its working directory: the kit's settings, and one thread
# (ngspice's OpenMP threads spin: 8 parallel runs on 8 cores were 20x slower with two each).
proc sim::spiceinit {dir} {
    writefile [file join $dir .spiceinit] "[readfile [file join [kit_libdir] spinit]]\nset num_threads=1\n"
}
# The kit's combined model lib, section SECTION, with each continuous/models_*.spice family file
# reduced to the .subckt blocks of the devices DEVS (loads in 0.3 s instead of 5 s, same
# results). Written to OUT, with the .spiceinit beside it; returns the .include line.
proc sim::trimmed_deck {section devs out} {
    set libdir [kit_libdir]
    set libfile [kit_lib]
    set found {}
    set o [list "* trimmed at run time from $libfile section $section; devices: $devs"]
    foreach l [lib_section $libfile $section] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $l -> inc]} { lappend o $l; continue }
        switch -glob -- $inc {
            continuous/parameters_* - continuous/models_global.spice { lappend o ".include \"[file join $libdir $inc]\"" }
            continuous/models_*.spice { lappend o {*}[trim_family [file join $libdir $inc] $devs found] }
            default { lappend o "* dropped: $l" }
        }
    }
    foreach d $devs { if {$d ni $found} { return -code error "device $d not in the kit's continuous models" } }
    writefile $out "[join $o \n]\n"
    spiceinit [file dirname $out]
    return ".include \"$out\""
}
# One family file: its .subckt blocks of DEVS not yet in FOUNDVAR, with the family-wide lines
# outside the blocks (the resistors' .param lines); nothing if no device of DEVS is in it.
proc sim::trim_family {file devs foundvar} {
    upvar 1 $foundvar found
    set cur {}; set top {}; set used {}
    foreach m [split [readfile $file] "\n"] {
        if {$cur eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $m -> nm]} { set cur [string tolower $nm]; set buf [list $m]; continue }
        if {$cur eq ""} { lappend top $m; continue }
        lappend buf $m
        if {[regexp -nocase {^\s*\.ends} $m]} {
            if {$cur in $devs && $cur ni $found} { lappend used [join $buf "\n"]; lappend found $cur }
            set cur {}
        }
    }
    if {[llength $used]} { return [concat $top $used] }
    return {}
}

# ---------------------------------------------------------------- running ngspice
# The error lines of a log (at most the first five), the exit status and the end MARK
# checked; returns LOG, or an error "ngspice: ... (log FILE)".
proc sim::check_log {logfile mark {allow {^$}} {status ""}} {
    variable ERROR_RE; variable BANNER_RE; variable STEPPING_RE
    set log [readfile $logfile]
    set errs {}
    foreach l [split $log "\n"] {
        set l [string trim $l]
        if {[regexp $allow $l] || [regexp -nocase $BANNER_RE $l] || [regexp $STEPPING_RE $l]} continue
        if {[regexp -nocase $ERROR_RE $l] && $l ni $errs} { lappend errs $l }
    }
    if {$status ne ""} { lappend errs "ngspice exit status: $status" }
    if {[string first $mark $log] < 0} { lappend errs "ngspice did not reach $mark" }
    if {[llength $errs]} { return -code error "ngspice: [join [lrange $errs 0 4] { | }] (log $logfile)" }
    return $log
}
# Run ngspice in DIR on DECK (log DIR/ngspice.log); returns the log, fails as check_log.
# stdout line-buffered (stdbuf -oL): its lines and ngspice's notes on stderr share the log, and
# with stdout fully buffered a note landed inside a printed number ("7.89999E-0Note: ..").
proc sim::run_ngspice {dir deck mark {allow {^$}}} {
    set cwd [pwd]; cd $dir
    set status [expr {[catch {exec stdbuf -oL ngspice -b $deck > ngspice.log 2>@1} err] ? $err : ""}]
    cd $cwd
    return [check_log [file join $dir ngspice.log] $mark $allow $status]
}
# The shell command that runs ngspice on DECK in its folder as run_ngspice does (for run_parallel).
proc sim::ngspice_cmd {deck} { return "stdbuf -oL ngspice -b [file tail $deck] > ngspice.log 2>&1" }
# Shell commands {{dir cmd} ...}, at most N at a time; an error naming the first that failed.
proc sim::run_parallel {jobs n} {
    variable DONEQ {}
    set running {}; set queue $jobs; set bad {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $n} {
            set queue [lassign $queue job]
            lassign $job dir cmd
            set fh [open "|sh -c [list "cd '$dir' && $cmd"] 2>@1" r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list sim::job_read $fh]
            dict set running $fh $dir
        }
        # several pipes may close in one pass of the event loop: keep every result
        if {![llength $DONEQ]} { vwait sim::DONEQ }
        foreach done $DONEQ {
            lassign $done fh ok msg
            if {!$ok && $bad eq ""} { set bad "run in [dict get $running $fh] failed: [string range $msg 0 400]" }
            dict unset running $fh
        }
        set DONEQ {}
    }
    if {$bad ne ""} { return -code error $bad }
}
proc sim::job_read {fh} {
    variable DONEQ; variable JOBOUT
    append JOBOUT($fh) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set ok [expr {![catch {close $fh} msg]}]
        lappend DONEQ [list $fh $ok "$JOBOUT($fh) $msg"]
        unset JOBOUT($fh)
    }
}

# ---------------------------------------------------------------- Verilog models
# Comments stripped, `ifdef/`ifndef/`elsif/`else/`endif evaluated with nothing defined but
# what the file `defines (so USE_POWER_PINS is not: the power pins come from the netlist).
proc sim::verilog_preprocess {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    set defs {}; set stack {}; set active 1; set out {}
    foreach l [split $text "\n"] {
        if {[regexp {^\s*`(ifdef|ifndef)\s+(\w+)} $l -> kw m]} {
            set cond [expr {[dict exists $defs $m] ? ($kw eq "ifdef") : ($kw eq "ifndef")}]
            lappend stack [list $active [expr {$active && $cond}]]
            set active [expr {$active && $cond}]
        } elseif {[regexp {^\s*`elsif\s+(\w+)} $l -> m]} {
            lassign [lindex $stack end] parent taken
            set active [expr {$parent && !$taken && [dict exists $defs $m]}]
            if {$active} { lset stack end [list $parent 1] }
        } elseif {[regexp {^\s*`else\M} $l]} {
            lassign [lindex $stack end] parent taken
            set active [expr {$parent && !$taken}]
        } elseif {[regexp {^\s*`endif\M} $l]} {
            if {![llength $stack]} { return -code error "unbalanced `endif" }
            set active [lindex $stack end 0]
            set stack [lrange $stack 0 end-1]
        } elseif {$active} {
            if {[regexp {^\s*`define\s+(\w+)} $l -> m]} { dict set defs $m 1 }
            lappend out $l
        }
    }
    if {[llength $stack]} { return -code error "unterminated `ifdef" }
    return [join $out "\n"]
}
# The body of MODULE in VFILE, preprocessed.
proc sim::verilog_module {vfile module} {
    set t [verilog_preprocess [readfile $vfile]]
    if {![regexp "\\mmodule\\s+[string map {\\ \\\\} $module]\\M(.*?)\\mendmodule\\M" $t -> body]} {
        return -code error "module $module not found in $vfile"
    }
    return $body
}
# -> {inputs outputs} of a module body, each once, in order (scalar ports only).
proc sim::verilog_ports {body} {
    set ins {}; set outs {}; set mode {}
    foreach tok [regexp -all -inline {\[[^\]]*\]|[A-Za-z_\\][A-Za-z0-9_$]*|[;(),=#]} $body] {
        switch -- $tok {
            input  { set mode in;  continue }
            output { set mode out; continue }
            inout  { set mode io;  continue }
            ";" - ")" - "=" { set mode {}; continue }
            "," - "(" - "#" continue
        }
        if {$mode eq "" || $tok in {wire reg logic signed unsigned tri supply0 supply1 wand wor}} continue
        if {[string index $tok 0] eq "\["} { return -code error "vector port ($tok): only scalar ports are supported" }
        switch $mode {
            in  { if {$tok ni $ins} { lappend ins $tok } }
            out { if {$tok ni $outs} { lappend outs $tok } }
            io  { return -code error "inout port '$tok' outside `ifdef USE_POWER_PINS" }
        }
    }
    return [list $ins $outs]
}
# -> {inputs outputs functions}: functions output -> Liberty function, one 'assign' each.
proc sim::verilog_cell {vfile module} {
    set body [verilog_module $vfile $module]
    lassign [verilog_ports $body] ins outs
    set fns {}
    foreach {- o e} [regexp -all -inline {\massign\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;]+);} $body] {
        dict set fns $o [verilog_to_liberty [string trim $e] $ins]
    }
    foreach o $outs { if {![dict exists $fns $o]} { return -code error "$vfile: no 'assign $o = ...;'" } }
    return [list $ins $outs $fns]
}
# Verilog expression (~ & | ^ ( ) 1'b0 1'b1 and input names) -> Liberty function string.
proc sim::verilog_to_liberty {e ins} {
    set out ""
    foreach tok [regexp -all -inline {1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[~&|^()!]|\S} $e] {
        switch -- $tok {
            "1'b0" { append out 0 } "1'b1" { append out 1 }
            "~" - "!" { append out "!" }
            "&" - "|" - "^" - "(" - ")" { append out $tok }
            default {
                if {$tok ni $ins} { return -code error "unsupported token '$tok' in '$e'" }
                append out $tok
            }
        }
    }
    return $out
}
# Evaluate a Liberty function with STATE (dict pin -> 0/1).
proc sim::feval {fn state} {
    set x ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01!&|^()]} $fn] {
        switch -- $tok {
            "&" { append x "&&" } "|" { append x "||" } "^" { append x " ^ " }
            "!" - "(" - ")" - "0" - "1" { append x $tok }
            default { append x [dict get $state $tok] }
        }
    }
    return [expr "($x) ? 1 : 0"]
}
# All input states, in order (first input most significant).
proc sim::states {ins} {
    set n [llength $ins]; set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        for {set i 0} {$i < $n} {incr i} { dict set s [lindex $ins $i] [expr {($k >> ($n - 1 - $i)) & 1}] }
        lappend out $s
    }
    return $out
}

# From the shell (make, tests): tclsh sim/sim.tcl name CORNER...  the Liberty-style names.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "name"} { puts stderr "usage: tclsh sim/sim.tcl name CORNER..."; exit 1 }
    if {[catch {lmap c [lrange $argv 1 end] { dict get [sim::corner $c] name }} r]} { puts stderr $r; exit 1 }
    puts [join $r]
}
