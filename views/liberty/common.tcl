# Liberty procs of the view generator and its checks (sourced, defines namespace lc): cell data,
# timing arcs, Liberty reading, the kit's grids.
# Cell data lives in one place: the cell's folder (cells/<cell>/: its manifest for the kit cell
# whose index grid we use and the level shifter data, its Verilog model for pins and functions).
# Simulation (files, corners, netlists, model deck, ngspice, Verilog ports) is sim/sim.tcl.
source [file join [file dirname [file normalize [info script]]] .. .. tcl cells.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. sim sim.tcl]
namespace eval lc {
    variable ROOT [file normalize [file join [file dirname [info script]] .. ..]]
}

proc lc::die {msg} { puts stderr "ERROR: $msg"; exit 2 }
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

# Timing arcs: {out in sense side} with side the first side-input state that lets IN reach OUT
# with that sense. A non-unate input (xor, a mux's select) gets two arcs, a positive and a
# negative one, each with its own side state (as the kit's xor2 has).
proc lc::arcs {ins outs fns} {
    set arcs {}
    foreach o $outs {
        foreach i $ins {
            set side {}
            foreach s [sim::states [lsearch -all -inline -not -exact $ins $i]] {
                set f0 [sim::feval [dict get $fns $o] [dict replace $s $i 0]]
                set f1 [sim::feval [dict get $fns $o] [dict replace $s $i 1]]
                if {$f0 == $f1} continue
                set sense [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]
                if {![dict exists $side $sense]} { dict set side $sense $s }
            }
            foreach sense {positive_unate negative_unate} {
                if {[dict exists $side $sense]} { lappend arcs [list $o $i $sense [dict get $side $sense]] }
            }
        }
    }
    return $arcs
}
# The greatest of a list of numbers: every "greatest" the characterizer writes goes through it
# (an output's max_transition: its greatest table transition; max_capacitance: the greatest
# load; an input's max_transition: the greatest slew), so that one unit test covers them all
# (tests/liberty_greatest.tcl: unequal inputs in both orders). It does not assume the list is
# sorted.
proc lc::greatest {values} {
    if {![llength $values]} { return -code error "lc::greatest: no value" }
    set g [lindex $values 0]
    foreach v $values {
        if {![string is double -strict $v]} { return -code error "lc::greatest: '$v' is not a number" }
        if {$v > $g} { set g $v }
    }
    return $g
}
proc lc::when_expr {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}

# ---------------------------------------------------------------- LEF
# {width height} of MACRO, as the LEF writes them.
proc lc::lef_size {lef macro} {
    # plain string search: a regexp over the kit's whole LEF is very slow in Tcl
    set t [sim::readfile $lef]
    set s [string first "MACRO $macro\n" $t]
    if {$s < 0} { return -code error "no MACRO $macro in $lef" }
    set e [string first "END $macro" $t $s]
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $t $s $e] -> w h]} { return -code error "no SIZE of $macro in $lef" }
    return [list $w $h]
}
proc lc::lef_area {lef macro} { tcl::mathop::* {*}[lef_size $lef $macro] }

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
# An index list with the geometric midpoint of each pair of neighbours inserted.
proc lc::with_midpoints {idx} {
    set out {}
    foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] { lappend out $a [format %.7g [expr {sqrt($a*$b)}]] }
    return [concat $out [lindex $idx end]]
}
# The kit's index grid of a kit cell: index_1 and index_2 of its first cell_rise table.
proc lc::kit_grid {kitcell corner} {
    set c [sim::corner $corner]
    if {[dict exists $c grid]} { set c [sim::corner [dict get $c grid]] }
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__[dict get $c name].lib]
    set t [sim::readfile $f]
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
    return [sim::verilog_cell $model $cell]
}
