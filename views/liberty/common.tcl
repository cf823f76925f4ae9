# Shared procs of the Liberty view generator and its checks (sourced, defines namespace lc).
# Cell data lives in one place: the cell's folder (cells/<cell>/: its manifest for the kit cell
# whose index grid we use and the level shifter data, its Verilog model for pins and functions).
source [file join [file dirname [file normalize [info script]]] .. .. tcl cells.tcl]
namespace eval lc {
    variable ROOT [file normalize [file join [file dirname [info script]] .. ..]]

    # Corners: model section, supply, temperature, low supply of level shifters.
    # ss VDDL: 1.08 V = 1.2 V - 10 %, the same derating as VPWR (1.80 -> 1.60, -11 %);
    # ff VDDL: 1.32 V = 1.2 V + 10 % (VPWR 1.80 -> 1.95, +8 %).
    variable CORNERS {
        tt {section tt vdd 1.80 temp 25  vddl 1.20 name tt_025C_1v80}
        ss {section ss vdd 1.60 temp 100 vddl 1.08 name ss_100C_1v60}
        ff {section ff vdd 1.95 temp -40 vddl 1.32 name ff_n40C_1v95}
    }
    variable SUPPLY_PINS {VPWR VGND VPB VNB VDDL}
}

proc lc::die {msg} { puts stderr "ERROR: $msg"; exit 2 }
proc lc::readfile {f} { set fh [open $f r]; set d [read $fh]; close $fh; return $d }
proc lc::writefile {f d} { set fh [open $f w]; puts -nonewline $fh $d; close $fh }

proc lc::corner {c} {
    variable CORNERS
    if {![dict exists $CORNERS $c]} { return -code error "unknown corner '$c' (known: [dict keys $CORNERS])" }
    return [dict get $CORNERS $c]
}
# What the characterizer needs of a cell, from its manifest (cells/<cell>/manifest.tcl): kit,
# the hd cell whose slew x load index (cell_rise of its first arc) we characterize over (the
# kit's own 7 x 7 range); for a level shifter ls (its type), lowsupply and lowpins (the inputs
# on that supply).
proc lc::cellinfo {cell} {
    set m [ds::cells::manifest $cell]
    set info [dict create kit [dict get $m kit hd]]
    if {[dict exists $m level_shifter]} {
        dict set info ls [dict get $m level_shifter type]
        dict set info lowsupply VDDL
        dict set info lowpins [dict get $m level_shifter lowpins]
    }
    return $info
}
proc lc::prefix {tmpl} {
    variable ROOT
    return [exec tclsh [file join $ROOT tcl query.tcl] [file join $ROOT templates $tmpl.tcl] prefix]
}

# ---------------------------------------------------------------- SPICE
# Magic tags some capacitors with a trailing "**FLOATING": ngspice rejects an inline "**".
proc lc::spice_clean {text} {
    regsub -all -line {[ \t]+\*\*[^\n]*$} $text "" text
    return $text
}
# Ports of .subckt NAME and the device models instantiated in the file.
proc lc::subckt_info {text name} {
    set lines {}
    foreach l [split [string map {"\r" ""} $text] "\n"] {
        if {[regexp {^\s*\*} $l]} continue
        if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $lines]} { lset lines end "[lindex $lines end] $rest"; continue }
        lappend lines $l
    }
    set ports {}; set found 0; set devs {}
    foreach l $lines {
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
    if {$found != 1} { return -code error "expected one .subckt $name, found $found" }
    return [list $ports [lsort [dict keys $devs]]]
}
proc lc::lib_section {libfile section} {
    set out {}; set on 0
    foreach l [split [readfile $libfile] "\n"] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*$" $l]} { set on 1; continue }
        if {$on && [regexp -nocase {^\s*\.endl} $l]} { return $out }
        if {$on} { lappend out $l }
    }
    return -code error "section '$section' not found in $libfile"
}
# The kit's combined model lib, section SECTION, with each continuous/models_*.spice family file
# reduced to the .subckt blocks of the devices used (loads in 0.3 s instead of 5 s; same idea
# as checks/sim_vs_model.tcl, extended to resistors for the tie cell). Written to OUT;
# returns the .include line.
proc lc::trimmed_deck {section devs out} {
    set libdir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set libfile [file join $libdir sky130.lib.spice]
    set found {}
    set o [list "* trimmed at run time from $libfile section $section; devices: $devs"]
    foreach l [lib_section $libfile $section] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $l -> inc]} {
            switch -glob -- $inc {
                continuous/parameters_* - continuous/models_global.spice { lappend o ".include \"[file join $libdir $inc]\"" }
                continuous/models_*.spice {
                    # family-wide .param lines outside the blocks are kept (the resistors need them)
                    set cur {}; set top {}; set used {}
                    foreach m [split [readfile [file join $libdir $inc]] "\n"] {
                        if {$cur eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $m -> nm]} { set cur [string tolower $nm]; set buf [list $m]; continue }
                        if {$cur eq ""} { lappend top $m; continue }
                        lappend buf $m
                        if {[regexp -nocase {^\s*\.ends} $m]} {
                            if {$cur in $devs && $cur ni $found} { lappend used [join $buf "\n"]; lappend found $cur }
                            set cur {}
                        }
                    }
                    if {[llength $used]} { lappend o {*}$top {*}$used }
                }
                default { lappend o "* dropped: $l" }
            }
        } else { lappend o $l }
    }
    foreach d $devs { if {$d ni $found} { return -code error "device $d not in the kit's continuous models" } }
    writefile $out "[join $o \n]\n"
    # ngspice reads .spiceinit from its working directory: the kit's settings, and one thread
    # (ngspice's OpenMP threads spin: 8 parallel runs on 8 cores were 20x slower with two each)
    writefile [file join [file dirname $out] .spiceinit] "[readfile [file join $libdir spinit]]\nset num_threads=1\n"
    return ".include \"$out\""
}
# Run ngspice in DIR on DECK; returns the log text; fails on any error line (but those matching
# the regexp ALLOW) or a missing end mark.
proc lc::run_ngspice {dir deck mark {allow {^$}}} {
    set cwd [pwd]; cd $dir
    set fail [catch {exec ngspice -b $deck > ngspice.log 2>@1} err]
    cd $cwd
    set log [readfile [file join $dir ngspice.log]]
    set errs {}
    foreach l [split $log "\n"] {
        if {[regexp $allow [string trim $l]]} continue
        if {[regexp -nocase {error|fatal|could not|unknown subckt|not found|timestep too small|singular|aborted|no such vector|unrecognized|can't find|failed} $l]} {
            lappend errs [string trim $l]
        }
    }
    if {$fail} { lappend errs "ngspice exit status: $err" }
    if {[string first $mark $log] < 0} { lappend errs "ngspice did not reach $mark" }
    if {[llength $errs]} { return -code error "ngspice: [join [lrange $errs 0 4] { | }] (log $dir/ngspice.log)" }
    return $log
}

# ---------------------------------------------------------------- Verilog model -> pins, functions
proc lc::verilog_cell {vfile module} {
    set t [readfile $vfile]
    regsub -all {/\*.*?\*/} $t " " t
    regsub -all {//[^\n]*} $t "" t
    # drop the USE_POWER_PINS block: the power pins come from the netlist
    regsub -all {`ifdef\s+USE_POWER_PINS.*?`endif} $t "" t
    if {[regexp {`(ifdef|ifndef|else)} $t]} { return -code error "$vfile: unsupported preprocessor lines" }
    if {![regexp "\\mmodule\\s+$module\\M(.*?)\\mendmodule\\M" $t -> body]} { return -code error "module $module not in $vfile" }
    # ANSI port list: a direction word applies to the names after it
    set ins {}; set outs {}; set mode {}
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[;(),=\[]} [lindex [split $body ";"] 0]] {
        switch -- $tok {
            input { set mode in } output { set mode out } inout { return -code error "$vfile: inout signal pin" }
            wire - reg - logic { }
            "\[" { return -code error "$vfile: vector pins are not supported" }
            "," - "(" - ")" { }
            default {
                if {$mode eq "in"} { lappend ins $tok } elseif {$mode eq "out"} { lappend outs $tok }
            }
        }
    }
    set fns {}
    foreach {- o e} [regexp -all -inline {\massign\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;]+);} $body] {
        dict set fns $o [verilog_to_liberty [string trim $e] $ins]
    }
    foreach o $outs { if {![dict exists $fns $o]} { return -code error "$vfile: no 'assign $o = ...;'" } }
    return [list $ins $outs $fns]
}
# Verilog expression (~ & | ^ ( ) 1'b0 1'b1 and input names) -> Liberty function string.
proc lc::verilog_to_liberty {e ins} {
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
proc lc::feval {fn state} {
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
proc lc::states {ins} {
    set n [llength $ins]; set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        for {set i 0} {$i < $n} {incr i} { dict set s [lindex $ins $i] [expr {($k >> ($n - 1 - $i)) & 1}] }
        lappend out $s
    }
    return $out
}
# Timing arcs: {out in sense side} with side the first side-input state that lets IN reach OUT.
proc lc::arcs {ins outs fns} {
    set arcs {}
    foreach o $outs {
        foreach i $ins {
            set pos 0; set neg 0; set side {}
            foreach s [states [lsearch -all -inline -not -exact $ins $i]] {
                set f0 [feval [dict get $fns $o] [dict replace $s $i 0]]
                set f1 [feval [dict get $fns $o] [dict replace $s $i 1]]
                if {$f0 == $f1} continue
                if {$f1 > $f0} { incr pos } else { incr neg }
                if {$side eq "" } { set side [list $s] }
            }
            if {!$pos && !$neg} continue
            if {$pos && $neg} { return -code error "non-unate arc $i -> $o: not supported yet" }
            lappend arcs [list $o $i [expr {$pos ? "positive_unate" : "negative_unate"}] [lindex $side 0]]
        }
    }
    return $arcs
}
proc lc::when_expr {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}

# ---------------------------------------------------------------- LEF
proc lc::lef_area {lef macro} {
    # plain string search: a regexp over the kit's whole LEF is very slow in Tcl
    set t [readfile $lef]
    set s [string first "MACRO $macro\n" $t]
    if {$s < 0} { return -code error "no MACRO $macro in $lef" }
    set e [string first "END $macro" $t $s]
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $t $s $e] -> w h]} { return -code error "no SIZE of $macro in $lef" }
    return [expr {$w * $h}]
}

# ---------------------------------------------------------------- Liberty reading
# Tokenizer + parser into nested lists: group = {type args attrs children}, attrs a list of
# {name value} (simple) or {name {args}} (complex, with the flag "c").
proc lc::lib_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!\[\]]+|[(){}:;,]} $text]
}
proc lc::unq {s} { if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }; return $s }
proc lc::lib_parse {text} {
    variable TK [lib_tokens $text]
    variable P 0
    set g [lib_parse_stmt]
    if {$g eq "" || [lindex $g 0] ne "G"} { return -code error "Liberty: no top group" }
    return [lrange $g 1 end]
}
proc lc::lib_parse_stmt {} {
    variable TK; variable P
    set name [lindex $TK $P]; incr P
    set t [lindex $TK $P]
    if {$t eq ":"} {
        incr P; set v {}
        while {[lindex $TK $P] ne ";"} {
            if {$P >= [llength $TK]} { return -code error "Liberty: unterminated attribute $name" }
            lappend v [unq [lindex $TK $P]]; incr P
        }
        incr P
        return [list A $name [join $v " "]]
    }
    if {$t ne "("} { return -code error "Liberty: unexpected '$t' after '$name' (token $P)" }
    incr P; set args {}
    while {[lindex $TK $P] ne ")"} {
        if {$P >= [llength $TK]} { return -code error "Liberty: unterminated ( after $name" }
        set a [lindex $TK $P]; incr P
        if {$a ne ","} { lappend args [unq $a] }
    }
    incr P
    if {[lindex $TK $P] eq "\{"} {
        incr P; set attrs {}; set kids {}
        while {[lindex $TK $P] ne "\}"} {
            if {$P >= [llength $TK]} { return -code error "Liberty: unterminated group $name" }
            set s [lib_parse_stmt]
            switch [lindex $s 0] {
                A { lappend attrs [lrange $s 1 2] }
                C { lappend attrs [lrange $s 1 2] }
                G { lappend kids [lrange $s 1 end] }
            }
        }
        incr P
        return [list G $name $args $attrs $kids]
    }
    if {[lindex $TK $P] eq ";"} { incr P }
    return [list C $name $args]
}
proc lc::g_type {g} { lindex $g 0 }
proc lc::g_args {g} { lindex $g 1 }
proc lc::g_attr {g name {default ""}} {
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $default
}
proc lc::g_kids {g {type *}} {
    set out {}
    foreach k [lindex $g 3] { if {[string match $type [lindex $k 0]]} { lappend out $k } }
    return $out
}
proc lc::nums {s} { regexp -all -inline {[-+0-9.eE]+} [join $s ,] }
# A table group -> {index_1 index_2 rows}
proc lc::table {g} {
    set i1 [nums [g_attr $g index_1]]; set i2 [nums [g_attr $g index_2]]
    set rows [lmap r [g_attr $g values] { nums $r }]
    return [list $i1 $i2 $rows]
}
# Bilinear interpolation (the Liberty convention between grid points).
proc lc::interp2 {tbl x y} {
    lassign $tbl i1 i2 rows
    set a [bracket $i1 $x]; set b [bracket $i2 $y]
    lassign $a i fx; lassign $b j fy
    set v00 [lindex $rows $i $j];       set v01 [lindex $rows $i [expr {$j+1}]]
    set v10 [lindex $rows [expr {$i+1}] $j]; set v11 [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$fx)*(1-$fy)*$v00 + (1-$fx)*$fy*$v01 + $fx*(1-$fy)*$v10 + $fx*$fy*$v11}]
}
proc lc::bracket {idx x} {
    set n [llength $idx]
    for {set i 0} {$i < $n - 2} {incr i} { if {$x <= [lindex $idx [expr {$i+1}]]} break }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}
# The kit's index grid of a kit cell: index_1 and index_2 of its first cell_rise table.
proc lc::kit_grid {kitcell corner} {
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__[dict get [corner $corner] name].lib]
    set t [readfile $f]
    set s [string first "cell (\"$kitcell\")" $t]
    if {$s < 0} { return -code error "kit cell $kitcell not in $f" }
    set r [string first "cell_rise (" $t $s]
    set next [string first "\n    cell (" $t [expr {$s + 10}]]
    if {$r < 0 || ($next > 0 && $r > $next)} { return -code error "kit cell $kitcell has no cell_rise table" }
    set tail [string range $t $r [expr {$r + 2000}]]
    if {![regexp {index_1\("([^"]*)"\).*?index_2\("([^"]*)"\)} $tail -> a b]} { return -code error "no cell_rise index for $kitcell in $f" }
    return [list [nums $a] [nums $b]]
}

# Inputs, outputs and Liberty functions of CELL, from its Verilog model (cells/<cell>/model.v).
proc lc::cell_logic {cell {model ""}} {
    if {$model eq ""} { set model [ds::cells::path $cell model] }
    return [verilog_cell $model $cell]
}
