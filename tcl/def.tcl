# Reading placed DEF files and the LEF facts the checks of placed blocks need. Every check that
# reads a DEF uses this reader (checks/island_stacking.tcl, checks/orient_lef.tcl,
# checks/block_cells.tcl, flow/kit_neighbours.tcl), so that a DEF is read one way and an input
# it cannot read is an error, never a skipped line. Plain Tcl (no Magic, no OpenROAD).
#
#   ds::def::read PATH        -> dict: dbu, count (COMPONENTS n), components, rows
#       components: one dict per statement: name master status (PLACED FIXED COVER) x y (dbu)
#                   orient attrs (the other `+ KEYWORD args` groups, in order, as {KEYWORD args})
#       rows:       one dict per ROW: name site x y orient nx ny sx sy
#   ds::lef::macros PATH...   -> dict: macro -> {class CLASS symmetry {X Y ..} w W h H site SITE}
#
# The COMPONENTS section is read as DEF 5.8 writes it: statements from `-` to `;`, over any
# number of lines, each `- NAME MASTER` then any `+ KEYWORD ...` groups in any order (SOURCE,
# WEIGHT, EEQMASTER, REGION, GENERATE, FOREIGN, MASKSHIFT, HALO, ROUTEHALO, PROPERTY and one
# placement: PLACED, FIXED, COVER or UNPLACED). ds::def::read fails (a Tcl error naming the
# file and the statement) on: no UNITS, no COMPONENTS section or no END COMPONENTS (a
# truncated file), a statement that does not parse (an unknown keyword, a group with the wrong
# arguments, text outside a statement), a number of statements other than the section's count,
# a name given twice, and, unless -unplaced 1, a component without a placement (a placed block
# has none: UNPLACED or no placement at all).
namespace eval ds::def {
    variable orients {N S E W FN FS FE FW}
}
namespace eval ds::lef {}

proc ds::def::fail {path msg} { error "$path: $msg" }

# The tokens of a DEF text: quoted strings whole, `;` always a token of its own.
proc ds::def::tokens {text} {
    regexp -all -inline {"(?:[^"\\]|\\.)*"|;|[^\s;]+} $text
}

# DEF comments run from `#` to the end of the line (outside quoted strings).
proc ds::def::strip_comments {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[string first # $line] >= 0} {
            set q 0; set cut -1
            for {set i 0} {$i < [string length $line]} {incr i} {
                set ch [string index $line $i]
                if {$ch eq "\\"} { incr i; continue }
                if {$ch eq "\""} { set q [expr {!$q}] } elseif {$ch eq "#" && !$q} { set cut $i; break }
            }
            if {$cut >= 0} { set line [string range $line 0 [expr {$cut - 1}]] }
        }
        lappend out $line
    }
    join $out "\n"
}

proc ds::def::is_int {s} { string is entier -strict $s }

# A point `( x y )` at args[i..i+3]: returns {x y}, or "" when it is not one.
proc ds::def::point {args_ i} {
    lassign [lrange $args_ $i [expr {$i + 3}]] a x y b
    if {$a eq "(" && $b eq ")" && [is_int $x] && [is_int $y]} { return [list $x $y] }
    return ""
}

# One `+ KEYWORD args` group of a component: an error message, or "" when it parses.
proc ds::def::check_group {kw a} {
    variable orients
    set n [llength $a]
    switch -- $kw {
        PLACED - FIXED - COVER {
            if {$n != 5 || [point $a 0] eq "" || [lindex $a 4] ni $orients} { return "+ $kw wants ( x y ) ORIENT" }
        }
        UNPLACED { if {$n} { return "+ UNPLACED takes nothing" } }
        SOURCE { if {$n != 1 || [lindex $a 0] ni {NETLIST DIST USER TIMING}} { return "+ SOURCE wants NETLIST, DIST, USER or TIMING" } }
        WEIGHT - MASKSHIFT { if {$n != 1 || ![is_int [lindex $a 0]]} { return "+ $kw wants an integer" } }
        EEQMASTER { if {$n != 1} { return "+ EEQMASTER wants one name" } }
        REGION {
            # a region name, or (older DEF) two points
            if {!($n == 1 || ($n == 8 && [point $a 0] ne "" && [point $a 4] ne ""))} { return "+ REGION wants a name or two points" }
        }
        GENERATE { if {$n < 1 || $n > 2} { return "+ GENERATE wants a name and an optional parameter" } }
        FOREIGN {
            if {$n != 6 || [point $a 1] eq "" || [lindex $a 5] ni $orients} { return "+ FOREIGN wants a name, ( x y ) and ORIENT" }
        }
        HALO {
            set b [expr {[lindex $a 0] eq "SOFT" ? [lrange $a 1 end] : $a}]
            if {[llength $b] != 4 || [llength [lmap v $b { expr {[is_int $v] ? $v : [continue]} }]] != 4} { return "+ HALO wants [SOFT] left bottom right top" }
        }
        ROUTEHALO { if {$n != 3 || ![is_int [lindex $a 0]]} { return "+ ROUTEHALO wants a distance and two layers" } }
        PROPERTY { if {$n < 2 || $n % 2} { return "+ PROPERTY wants name value pairs" } }
        default { return "unknown attribute + $kw" }
    }
    return ""
}

proc ds::def::read {path args} {
    set opt [dict merge {-unplaced 0} $args]
    if {[catch {open $path} fh]} { fail $path "cannot read" }
    set text [::read $fh]; close $fh
    set text [strip_comments $text]
    if {![regexp {(?:^|\n)\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $text -> dbu]} { fail $path "no UNITS DISTANCE MICRONS" }
    # COMPONENTS n ; ... END COMPONENTS (both at the start of a line)
    set heads [regexp -all -indices -inline {(?:^|\n)[ \t]*COMPONENTS[ \t]+(\d+)[ \t]*;} $text]
    if {[llength $heads] == 0} { fail $path "no COMPONENTS section" }
    if {[llength $heads] != 2} { fail $path "more than one COMPONENTS section" }
    lassign $heads whole num
    set count [string range $text {*}$num]
    set from [expr {[lindex $whole 1] + 1}]
    if {![regexp -indices -start $from {\n[ \t]*END[ \t]+COMPONENTS\M} $text end]} {
        fail $path "COMPONENTS section has no END COMPONENTS (a truncated file?)"
    }
    set body [string range $text $from [expr {[lindex $end 0] - 1}]]
    set comps {}; set names {}
    set stmt {}
    foreach tok [tokens $body] {
        if {$tok ne ";"} { lappend stmt $tok; continue }
        lappend comps [component $path $stmt $opt]
        set stmt {}
    }
    if {[llength $stmt]} { fail $path "text after the last component statement: [join [lrange $stmt 0 9] { }]" }
    foreach c $comps {
        set n [dict get $c name]
        if {[dict exists $names $n]} { fail $path "component $n given twice" }
        dict set names $n 1
    }
    if {[llength $comps] != $count} { fail $path "COMPONENTS $count ; but [llength $comps] statements read" }
    list dbu $dbu count $count components $comps rows [rows $path $text]
}

# One component statement (its tokens, without the `;`) as a dict.
proc ds::def::component {path stmt opt} {
    set say [string range [join $stmt { }] 0 199]
    if {[lindex $stmt 0] ne "-" || [llength $stmt] < 3 || [lindex $stmt 1] eq "+" || [lindex $stmt 2] eq "+"} {
        fail $path "unparsed component statement: $say ;"
    }
    set c [dict create name [lindex $stmt 1] master [lindex $stmt 2] status "" attrs {}]
    set rest [lrange $stmt 3 end]
    if {[llength $rest] && [lindex $rest 0] ne "+"} { fail $path "unparsed component statement (no + before '[lindex $rest 0]'): $say ;" }
    # split into + groups
    set groups {}
    foreach tok $rest {
        if {$tok eq "+"} { lappend groups {}; continue }
        lset groups end [linsert [lindex $groups end] end $tok]
    }
    foreach g $groups {
        if {![llength $g]} { fail $path "empty + group: $say ;" }
        set kw [lindex $g 0]; set a [lrange $g 1 end]
        set err [check_group $kw $a]
        if {$err ne ""} { fail $path "$err: $say ;" }
        if {$kw in {PLACED FIXED COVER UNPLACED}} {
            if {[dict get $c status] ne ""} { fail $path "two placements: $say ;" }
            dict set c status $kw
            if {$kw ne "UNPLACED"} {
                lassign [point $a 0] x y
                dict set c x $x; dict set c y $y; dict set c orient [lindex $a 4]
            }
        } else {
            dict lappend c attrs [list $kw $a]
        }
    }
    if {![dict get $opt -unplaced] && [dict get $c status] in {"" UNPLACED}} {
        fail $path "component [dict get $c name] has no placement: $say ;"
    }
    return $c
}

# ROW statements: ROW name site x y orient [DO nx BY ny [STEP sx sy]] [+ PROPERTY ...] ;
proc ds::def::rows {path text} {
    variable orients
    set rows {}
    foreach {- s} [regexp -all -inline {(?:^|\n)[ \t]*(ROW\s[^;]*);} $text] {
        set t [tokens $s]
        lassign $t - name site x y o
        if {[llength $t] < 6 || ![is_int $x] || ![is_int $y] || $o ni $orients} { fail $path "unparsed ROW: $s ;" }
        set r [dict create name $name site $site x $x y $y orient $o nx 1 ny 1 sx 0 sy 0]
        set t [lrange $t 6 end]
        if {[lindex $t 0] eq "DO"} {
            lassign $t - nx by ny
            if {$by ne "BY" || ![is_int $nx] || ![is_int $ny]} { fail $path "unparsed ROW: $s ;" }
            dict set r nx $nx; dict set r ny $ny
            set t [lrange $t 4 end]
            if {[lindex $t 0] eq "STEP"} {
                lassign $t - sx sy
                if {![is_int $sx] || ![is_int $sy]} { fail $path "unparsed ROW: $s ;" }
                dict set r sx $sx; dict set r sy $sy
                set t [lrange $t 3 end]
            }
        }
        if {[llength $t] && [lindex $t 0] ne "+"} { fail $path "unparsed ROW: $s ;" }
        lappend rows $r
    }
    return $rows
}

# The LEF facts of every MACRO in the files: CLASS (with its subclass), SYMMETRY (a list of
# X, Y, R90; empty when none is given), SIZE (um) and SITE. A MACRO without SIZE is an error.
proc ds::lef::macros {args} {
    set M {}
    foreach path $args {
        if {[catch {open $path} fh]} { error "$path: cannot read" }
        set m ""
        while {[gets $fh l] >= 0} {
            set l [string trim [regsub {#.*} $l ""]]
            if {[regexp {^MACRO\s+(\S+)} $l -> m]} { dict set M $m {class "" symmetry {} site ""}; continue }
            if {$m eq ""} continue
            if {[regexp {^END\s+(\S+)$} $l -> e] && $e eq $m} { set m ""; continue }
            # the macro's own statements (a PIN's or OBS's lines hold none of these keywords)
            if {[regexp {^CLASS\s+([^;]*?)\s*;} $l -> cl] && [dict get $M $m class] eq ""} { dict set M $m class $cl }
            if {[regexp {^SYMMETRY\s+([^;]*?)\s*;} $l -> s]} { dict set M $m symmetry $s }
            if {[regexp {^SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;} $l -> w h]} { dict set M $m w $w; dict set M $m h $h }
            if {[regexp {^SITE\s+(\S+)\s*;} $l -> s]} { dict set M $m site $s }
        }
        close $fh
    }
    dict for {m d} $M { if {![dict exists $d w]} { error "LEF MACRO $m has no SIZE" } }
    return $M
}
