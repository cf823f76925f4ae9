#!/usr/bin/env tclsh
# liberty_faults.tcl -- damaged copies of a Liberty file, made at test time for the fault jobs
# (tests/jobs.d/liberty.sh). Never commit the output.
#
#   tclsh checks/liberty_faults.tcl KIND IN OUT ARGS...
#     halve        CELL GROUP  the values of CELL's first GROUP table (e.g. cell_rise) halved
#                              (GROUP AFTER/G: the first G table after the text AFTER)
#     nudge        CELL GROUP  the first value of that table times 1.01
#     drop_timing  CELL        CELL's timing () groups removed
#     bad_template             the delay template renamed, so every table refers to an unknown one
#     scale CELL PINS WHAT FACTOR ?FILTER?
#                  every value of WHAT times FACTOR. PINS: pin names (a,b,..) or - for the
#                  cell's own attributes. WHAT (a,b,..): simple attributes of those pins
#                  (capacitance, rise_capacitance, fall_capacitance, ...) or of the cell
#                  (cell_leakage_power; leakage_power: the value of every leakage_power group;
#                  an output's max_transition and max_capacitance),
#                  or table groups (cell_rise, rise_transition, rise_power, rise_constraint, ...)
#                  of the pins' timing and internal_power groups. FILTER: related_pin=P or
#                  timing_type=T, only the groups (timing, internal_power) that state it.
#     shift CELL PINS WHAT NS ?FILTER?   the same, NS (ns) added to every value
#     swap  CELL PIN TYPE1 TYPE2         the tables of PIN's timing groups of timing_type TYPE1
#                  and TYPE2 exchanged, value list for value list (setup_rising and hold_rising:
#                  a min/max swap)
#     swap  CELL PIN TABLE1 TABLE2 ?FILTER?  two tables (cell_rise, cell_fall, ..) exchanged in
#                  each of PIN's timing groups (FILTER related_pin=P): a swapped edge
#     flip_sense CELL PIN ?FILTER?       positive_unate and negative_unate exchanged in PIN's
#                  timing groups (FILTER related_pin=P)
#     leakage CELL FILE                  CELL's leakage entries (each leakage_power by its when, and
#                  cell_leakage_power) replaced by those of the cell group in FILE (the
#                  characterizer's leak=1 output: e.g. the figures at another gmin, issue 26)
#     min_for_max CELL PIN  PIN's max_transition replaced by the least value of its own
#                  rise_transition and fall_transition tables (the greatest taken as the least)
# The cell is named as in the file (with the template's prefix). Fails (exit 2) if the copy would
# equal the input or a named cell, pin, attribute or group is not there.
source [file join [file dirname [file normalize [info script]]] .. sim sim.tcl]
proc die {m} { puts stderr "liberty_faults: $m"; exit 2 }
set kind [lindex $argv 0]; set in [lindex $argv 1]; set out [lindex $argv 2]
set args [lrange $argv 3 end]
lassign $args cell grp
set t [sim::readfile $in]
proc cellspan {t cell} {
    set s [string first "    cell (\"$cell\")" $t]
    if {$s < 0} { die "no cell $cell" }
    set e [string first "\n    cell (" $t [expr {$s + 5}]]
    if {$e < 0} { set e [string length $t] }
    return [list $s $e]
}
# span of the values(...) of the first GROUP table inside the cell (GROUP AFTER/G: the first G
# table after the text AFTER, e.g. rising_edge/cell_fall: a flop's clear arc after its clock arc)
proc valuespan {t cell grp} {
    lassign [cellspan $t $cell] s e
    if {[regexp {^(.+)/(.+)$} $grp -> after grp]} {
        set s [string first $after $t $s]
        if {$s < 0 || $s > $e} { die "no $after in $cell" }
    }
    set g [string first "$grp (" $t $s]
    if {$g < 0 || $g > $e} { die "no $grp table in $cell" }
    set v [string first "values(" $t $g]
    set ve [string first ");" $t $v]
    return [list $v $ve]
}
# The end (index of the closing brace) of the group whose header starts at S.
proc groupend {t s} {
    set depth 0
    for {set i [string first "\{" $t $s]} {$i < [string length $t]} {incr i} {
        set ch [string index $t $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} { return $i } }
    }
    die "unbalanced group at $s"
}
# {start end} of every group NAME (ARGS) { ... } starting within [S, E) at any depth (ARGS a
# regexp, any by default)
proc groups {t s e name {args_re {[^)]*}}} {
    set out {}
    set re "\n\[ \t\]*$name \\($args_re\\) \\\{"
    while {[regexp -indices -start $s $re $t m]} {
        set a [lindex $m 0]
        if {$a >= $e} break
        set z [groupend $t $a]
        lappend out [list $a $z]
        set s [expr {$z + 1}]
    }
    return $out
}
# the spans SPAN of the cell-level or pin-level scope: PINS - (the cell) or pin names
proc scopes {t cell pins} {
    lassign [cellspan $t $cell] s e
    if {$pins eq "-"} { return [list [list $s $e]] }
    set out {}
    foreach p [split $pins ,] {
        if {![regexp {^[A-Za-z0-9_]+$} $p]} { die "pin name '$p'" }
        set g [groups $t $s $e pin "\"$p\""]
        if {![llength $g]} { die "no pin $p in $cell" }
        lappend out {*}$g
    }
    return $out
}
# Apply OP (a command prefix taking a number, returning a number) to every number in t[a, b].
proc edit_numbers {tvar a b op} {
    upvar 1 $tvar t
    set old [string range $t $a $b]
    set new ""; set pos 0
    foreach r [regexp -all -inline -indices {[-+]?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?} $old] {
        lassign $r x y
        append new [string range $old $pos [expr {$x - 1}]] [format %.7f [{*}$op [string range $old $x $y]]]
        set pos [expr {$y + 1}]
    }
    append new [string range $old $pos end]
    set t [string replace $t $a $b $new]
    return [expr {[string length $new] - [string length $old]}]
}
proc times {f x} { expr {$x * $f} }
proc plus {d x} { expr {$x + $d} }
# scale / shift: see the header. Edits from the end of the text backwards, so spans stay valid.
proc edit {tvar cell pins what op filter} {
    upvar 1 $tvar t
    set edits {}
    foreach sc [scopes $t $cell $pins] {
        lassign $sc s e
        foreach w [split $what ,] {
            set found 0
            if {$w eq "leakage_power"} {
                foreach g [groups $t $s $e leakage_power] {
                    if {[regexp -indices -start [lindex $g 0] {value : ([-+0-9.eE]+);} $t - v] && [lindex $v 0] < [lindex $g 1]} { lappend edits $v; incr found }
                }
            } elseif {[regexp {_(rise|fall|transition|power|constraint)$|^cell_} $w] && $w ni {cell_leakage_power max_transition}} {
                # tables inside the scope's timing and internal_power groups
                foreach gt {timing internal_power} {
                    foreach g [groups $t $s $e $gt] {
                        lassign $g a z
                        set body [string range $t $a $z]
                        if {$filter ne ""} {
                            lassign [split $filter =] fk fv
                            if {![regexp "\n\[ \t\]*$fk : \"$fv\";" $body]} continue
                        }
                        foreach tb [groups $t $a $z $w] {
                            set v [string first "values(" $t [lindex $tb 0]]
                            lappend edits [list $v [string first ");" $t $v]]; incr found
                        }
                    }
                }
            } else {
                # a simple attribute of the scope itself (not inside its subgroups)
                set re "\n\[ \t\]*$w : (\[-+0-9.eE\]+);"
                set pos $s
                while {[regexp -indices -start $pos $re $t m v] && [lindex $m 0] < $e} {
                    set pos [lindex $m 1]
                    # depth: the attribute belongs to the scope if no group opened before it is still open
                    set inner [string range $t $s [lindex $m 0]]
                    set d [expr {[regexp -all "\{" $inner] - [regexp -all "\}" $inner]}]
                    if {$d == 1} { lappend edits $v; incr found }
                }
            }
            if {!$found} { die "$cell [expr {$pins eq "-" ? "" : "pins $pins "}]has no $w[expr {$filter ne "" ? " with $filter" : ""}]" }
        }
    }
    foreach ed [lsort -integer -decreasing -index 0 [lsort -unique $edits]] { edit_numbers t {*}$ed $op }
}

switch -- $kind {
    halve - nudge {
        lassign [valuespan $t $cell $grp] v ve
        set old [string range $t $v $ve]
        set first 1
        set new ""
        set pos 0
        foreach r [regexp -all -inline -indices {[-+]?[0-9]+\.[0-9]+} $old] {
            lassign $r a b
            set x [string range $old $a $b]
            if {$kind eq "halve"} { set y [format %.7f [expr {$x / 2.0}]] } elseif {$first} { set y [format %.7f [expr {$x * 1.01}]] } else { set y $x }
            set first 0
            append new [string range $old $pos [expr {$a - 1}]] $y
            set pos [expr {$b + 1}]
        }
        append new [string range $old $pos end]
        set t2 [string replace $t $v $ve $new]
    }
    drop_timing {
        lassign [cellspan $t $cell] s e
        set c [string range $t $s [expr {$e - 1}]]
        # a timing group runs from its header to the matching closing brace
        while {[set a [string first "timing () \{" $c]] >= 0} {
            set depth 0
            for {set i $a} {$i < [string length $c]} {incr i} {
                set ch [string index $c $i]
                if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
            }
            set c [string replace $c $a $i ""]
        }
        set t2 [string replace $t $s [expr {$e - 1}] $c]
    }
    leakage {
        lassign $args cell file
        set f [sim::readfile $file]
        if {![regexp {\n\s*cell_leakage_power : ([-+0-9.eE]+);} $f -> cl]} { die "$file: no cell_leakage_power" }
        set want [dict create cell $cl]
        foreach {- v w} [regexp -all -inline {leakage_power \(\) \{\s*value : ([-+0-9.eE]+);\s*when : "([^"]*)";} $f] { dict set want "when $w" $v }
        lassign [cellspan $t $cell] s e
        set t2 $t; set done {}
        # from the end backwards, so that the spans stay valid
        foreach g [lsort -integer -decreasing -index 0 [groups $t $s $e leakage_power]] {
            set body [string range $t {*}$g]
            if {![regexp {when : "([^"]*)";} $body -> w] || ![dict exists $want "when $w"]} { die "$cell: no leakage_power when '$w' in $file" }
            regexp -indices -start [lindex $g 0] {value : ([-+0-9.eE]+);} $t - v
            set t2 [string replace $t2 {*}$v [dict get $want "when $w"]]; lappend done "when $w"
        }
        lassign [cellspan $t2 $cell] s e
        if {![regexp -indices -start $s {\n\s*cell_leakage_power : ([-+0-9.eE]+);} $t2 - v] || [lindex $v 0] > $e} { die "$cell: no cell_leakage_power" }
        set t2 [string replace $t2 {*}$v $cl]; lappend done cell
        foreach k [dict keys $want] { if {$k ni $done} { die "$cell: no leakage_power $k, $file has it" } }
    }
    bad_template {
        set t2 [regsub {lu_table_template \("del_1_[0-9]+_[0-9]+"\)} $t {lu_table_template ("del_renamed")}]
    }
    scale - shift {
        lassign $args cell pins what x filter
        if {![string is double -strict $x]} { die "$kind: '$x' is not a number" }
        if {$filter ne "" && ![regexp {^(related_pin|timing_type)=\S+$} $filter]} { die "filter '$filter': related_pin=P or timing_type=T" }
        set t2 $t
        edit t2 $cell $pins $what [list [expr {$kind eq "scale" ? "times" : "plus"}] $x] $filter
    }
    swap {
        lassign $args cell pin ty1 ty2 filter
        if {[regexp {^(cell|rise|fall)_} $ty1]} {
            # two tables of each timing group of PIN (FILTER: related_pin=P), e.g. cell_rise and
            # cell_fall: a swapped edge
            lassign [lindex [scopes $t $cell $pin] 0] s e
            set reps {}
            foreach g [groups $t $s $e timing] {
                if {$filter ne "" && ![regexp "\n\[ \t\]*[lindex [split $filter =] 0] : \"[lindex [split $filter =] 1]\";" [string range $t {*}$g]]} continue
                set v {}
                foreach tbn [list $ty1 $ty2] {
                    set tb [groups $t {*}$g $tbn]
                    if {[llength $tb] != 1} { die "$cell/$pin: a timing group without one $tbn" }
                    set a [string first "values(" $t [lindex $tb 0 0]]; lappend v [list $a [expr {[string first ");" $t $a] + 1}]]
                }
                lassign $v a b
                lappend reps [list {*}$a [string range $t {*}$b]] [list {*}$b [string range $t {*}$a]]
            }
            if {![llength $reps]} { die "$cell/$pin: no timing group[expr {$filter ne "" ? " with $filter" : ""}]" }
            set t2 $t
            foreach r [lsort -integer -decreasing -index 0 $reps] { lassign $r a b txt; set t2 [string replace $t2 $a $b $txt] }
        } else {
        lassign [lindex [scopes $t $cell $pin] 0] s e
        set G {}
        foreach ty [list $ty1 $ty2] {
            set g [lmap x [groups $t $s $e timing] { expr {[regexp "\n\[ \t\]*timing_type : \"$ty\";" [string range $t {*}$x]] ? $x : [continue]} }]
            if {[llength $g] != 1} { die "$cell/$pin: [llength $g] timing groups of type $ty" }
            dict set G $ty [lindex $g 0]
        }
        # the value lists of each table present in both, exchanged
        set spans {}
        foreach tbn {rise_constraint fall_constraint cell_rise cell_fall rise_transition fall_transition} {
            set v {}
            foreach ty [list $ty1 $ty2] {
                set tb [groups $t {*}[dict get $G $ty] $tbn]
                if {[llength $tb] == 1} { set a [string first "values(" $t [lindex $tb 0 0]]; lappend v [list $a [expr {[string first ");" $t $a] + 1}]] }
            }
            if {[llength $v] == 2} { lappend spans $v }
        }
        if {![llength $spans]} { die "$cell/$pin: no table in both $ty1 and $ty2" }
        # replace from the end backwards
        set reps {}
        foreach v $spans { lassign $v a b; lappend reps [list {*}$a [string range $t {*}$b]] [list {*}$b [string range $t {*}$a]] }
        set t2 $t
        foreach r [lsort -integer -decreasing -index 0 $reps] { lassign $r a b txt; set t2 [string replace $t2 $a $b $txt] }
        }
    }
    flip_sense {
        lassign $args cell pin filter
        lassign [lindex [scopes $t $cell $pin] 0] s e
        set t2 $t
        foreach g [lsort -integer -decreasing -index 0 [groups $t $s $e timing]] {
            set body [string range $t {*}$g]
            if {$filter ne "" && ![regexp "\n\[ \t\]*[lindex [split $filter =] 0] : \"[lindex [split $filter =] 1]\";" $body]} continue
            set nb [string map {"\"positive_unate\"" "\"negative_unate\"" "\"negative_unate\"" "\"positive_unate\""} $body]
            set t2 [string replace $t2 {*}$g $nb]
        }
    }
    min_for_max {
        lassign $args cell pin
        lassign [lindex [scopes $t $cell $pin] 0] s e
        set least ""
        foreach g [groups $t $s $e timing] {
            foreach tbn {rise_transition fall_transition} {
                foreach tb [groups $t {*}$g $tbn] {
                    set a [string first "values(" $t [lindex $tb 0]]
                    foreach v [regexp -all -inline {[-+]?[0-9]+\.[0-9]+} [string range $t $a [string first ");" $t $a]]] {
                        if {$least eq "" || $v < $least} { set least $v }
                    }
                }
            }
        }
        if {$least eq ""} { die "$cell/$pin: no transition table" }
        set inner [string range $t $s $e]
        if {[regsub -line {^(\s*max_transition : )[-+0-9.eE]+;} $inner "\\1$least;" inner] != 1} { die "$cell/$pin: not one max_transition" }
        set t2 [string replace $t $s $e $inner]
    }
    default { die "unknown kind $kind" }
}
if {$t2 eq $t} { die "the damage changed nothing" }
file mkdir [file dirname $out]
sim::writefile $out $t2
puts "$out: $kind [join $args]"
