# Rows for the stacked-row arrays of case c-01 (tests/cases/c-01 in the issue; checks every cell
# against what a placer may put across either rail), one row per output line, for place_array.py
# (row 0 upright, then mirrored and upright in turn: rows 0-1 share VPWR, rows 1-2 VGND, ...).
#   tclsh checks/stack_rows.tcl aligned|fx|mixed TEMPLATE TAP CELL ...
#   tclsh checks/stack_rows.tcl kit TEMPLATE KITLIB KITLEF "K ..." "SKIP ..." CELL ...
#   tclsh checks/stack_rows.tcl bound TEMPLATE     (lists the cells bound to upright rows, and why)
# Cells bound to upright rows (tcl/rows.tcl: their LEF has SYMMETRY Y, no X) never stand in a
# mirrored row of these arrays, so every placement here is one a placer or the flows may make.
# (Case c-01 exactly as given, every cell in rows N, FS, N between two taps, bound cells
# included, is checks/case_c01.sh.)
#   aligned  three rows of TAP C TAP C' TAP ...: each cell over and under itself; a bound cell:
#            itself in rows 0 and 2 (both upright), fill in row 1 between them (the block flows'
#            shifter pair, flow/domains.tcl)
#   fx       the same with TAP C C:fx TAP per cell (each beside its own flip in x)
#   mixed    row 1: the free cells; rows 0 and 2: the bound cells over and over (row 2 half a
#            cell on), so that each faces our other cells across both rails
#   kit      our cells (upright, between the kit's taps) in rows 0, 2, 4, ...; between them one
#            row of each kit cell K repeated, flipped in x every other time (so each of our cells
#            meets each K across VGND and VPWR at the offsets the width allows), then rows of every
#            other single-height kit logic cell in turn (CLASS CORE), each between two of our rows
# Our cells stand each between two taps; the rows of the bound cells and the kit's are as long as
# the first (fill to the end), with a tap wherever the run of cells since the last would pass the
# template's tap distance (LU.2/LU.3).
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl cells.tcl]
source [file join $here .. tcl geometry.tcl]
source [file join $here .. tcl rows.tcl]

lassign $argv mode tfile
set t [ds::validate_template [ds::read_dict_file $tfile]]
set p [dict get $t prefix]; set sw [dict get $t site width]
set maxd [dict get $t tap max_distance]

# Widths of our cells, and whether each is bound to upright rows.
proc ours {cells} {
    global t p sw widths bound
    foreach c $cells {
        set d [ds::validate_cell [ds::read_dict_file [ds::cells::path $c layout]] $t]
        dict set widths $p$c [expr {[dict get $d sites] * $sw}]
        dict set bound $p$c [expr {[llength [ds::row_faults $d $t [ds::cell_geometry $d $t]]] > 0}]
    }
}
# Kit cell widths, classes, heights, whether it has a signal pin and its layers, from its LEF.
proc kit_lef {path} {
    global widths kclass kheight ksig klayers
    set f [open $path]; set m ""
    foreach l [split [read $f] "\n"] {
        if {[regexp {^MACRO\s+(\S+)} $l -> m]} { dict set ksig $m 0; dict set klayers $m {}; continue }
        if {$m eq ""} continue
        if {[regexp {^\s*CLASS\s+([^;]*?)\s*;} $l -> cl] && ![dict exists $kclass $m]} { dict set kclass $m $cl }
        if {[regexp {^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $l -> w h]} { dict set widths $m $w; dict set kheight $m $h }
        if {[regexp {^\s*USE\s+SIGNAL} $l]} { dict set ksig $m 1 }
        if {[regexp {^\s*LAYER\s+(\S+)} $l -> ly]} { dict lappend klayers $m $ly }
    }
    close $f
}
proc w {c} { global widths; dict get $widths [lindex [split $c :] 0] }

# A row of items (each a list of cells that stay together: C, or C C:fx), each between two taps
# (TAP C TAP C' TAP ..., as case c-01 places it).
proc row {tap items} {
    set r [list $tap]
    foreach it $items { lappend r {*}$it $tap }
    return $r
}
proc len {r} { set x 0.0; foreach c $r { set x [expr {$x + [w $c]}] }; return $x }
# A row of the cells in ks, repeated in order (from the k0-th) to the length len.
proc repeat_row {tap ks fill len k0} {
    global maxd
    set r [list $tap]; set x [w $tap]; set run 0.0; set k $k0
    set end [expr {$len - [w $tap]}]
    while {1} {
        set c [lindex $ks [expr {$k % [llength $ks]}]]
        if {$run > 0 && $run + [w $c] > $maxd} {
            if {$x + [w $tap] > $end + 1e-6} break
            lappend r $tap; set x [expr {$x + [w $tap]}]; set run 0.0; continue
        }
        if {$x + [w $c] > $end + 1e-6} break
        lappend r $c; set x [expr {$x + [w $c]}]; set run [expr {$run + [w $c]}]; incr k
    }
    while {$x < $end - 1e-6} { lappend r $fill; set x [expr {$x + [w $fill]}] }
    lappend r $tap
    return $r
}

set widths {}; set bound {}; set kclass {}; set kheight {}; set ksig {}; set klayers {}
switch -- $mode {
    aligned - fx {
        lassign [lrange $argv 2 end] tap
        set cells [lrange $argv 3 end]
        ours [concat $tap $cells]
        set T $p$tap; set F ${p}fill_1
        set r0 {}; set r1 {}; set r2 {}
        foreach c $cells {
            set it [expr {$mode eq "fx" ? [list $p$c $p$c:fx] : [list $p$c]}]
            lappend r0 $it; lappend r2 $it
            # a bound cell: fill (of the same width) in the mirrored row between
            lappend r1 [expr {[dict get $bound $p$c] ? [lrepeat [expr {round([len $it] / $sw)}] $F] : $it}]
        }
        puts [row $T $r0]; puts [row $T $r1]; puts [row $T $r2]
    }
    mixed {
        lassign [lrange $argv 2 end] tap
        set cells [lrange $argv 3 end]
        ours [concat $tap $cells]
        set T $p$tap; set F ${p}fill_1
        set free {}; set bnd {}
        foreach c $cells { if {[dict get $bound $p$c]} { lappend bnd $p$c } else { lappend free [list $p$c] } }
        set r1 [row $T $free]
        set L [len $r1]
        # (no bound cell: the free cells over and under themselves, as in aligned)
        if {![llength $bnd]} { puts $r1; puts $r1; puts $r1; exit 0 }
        puts [repeat_row $T $bnd $F $L 0]
        puts $r1
        puts [repeat_row $T $bnd $F $L [expr {[llength $bnd] / 2}]]
    }
    kit {
        lassign [lrange $argv 2 end] kit klef ks skip
        set cells [lrange $argv 6 end]
        ours $cells
        kit_lef $klef
        set T ${kit}__tapvpwrvgnd_1; set F ${kit}__fill_1
        set o [row $T [lmap c $cells {list $p$c}]]
        set L [len $o]
        set named {}
        foreach k $ks { if {"${kit}__$k" ni $named} { lappend named ${kit}__$k } }
        # every other single-height logic cell of the kit: CLASS CORE (not a tap, fill or diode),
        # a signal pin (not a decap), nothing above met1 (not a probe pad), and not one of the
        # cells SKIP names (those that fail a deck on their own between the kit's taps)
        set H [dict get $t height]
        set skip [lmap k $skip {string cat ${kit}__ $k}]
        set rest {}
        foreach m [lsort [dict keys $kclass]] {
            if {[dict get $kclass $m] ne "CORE" || ![dict exists $kheight $m] || abs([dict get $kheight $m] - $H) > 1e-6} continue
            if {![dict get $ksig $m] || $m in $named || $m in $skip} continue
            if {[llength [lmap ly [dict get $klayers $m] {expr {$ly in {li1 met1 mcon nwell pwell} ? [continue] : $ly}}]]} continue
            lappend rest $m
        }
        puts $o
        # each K in turn upright and flipped in x (a placer may flip either cell)
        foreach k $named { puts [repeat_row $T [list $k $k:fx] $F $L 0]; puts $o }
        # the rest in turn, one row's worth at a time
        set i 0
        while {$i < [llength $rest]} {
            set r [list $T]; set x [w $T]; set run 0.0
            while {$i < [llength $rest]} {
                set c [lindex $rest $i]
                if {$run > 0 && $run + [w $c] > $maxd} { lappend r $T; set x [expr {$x + [w $T]}]; set run 0.0; continue }
                if {$x + [w $c] + [w $T] > $L + 1e-6} break
                lappend r $c; set x [expr {$x + [w $c]}]; set run [expr {$run + [w $c]}]; incr i
            }
            while {$x + [w $T] < $L - 1e-6} { lappend r $F; set x [expr {$x + [w $F]}] }
            lappend r $T
            puts $r; puts $o
        }
    }
    bound {
        # the cells bound to upright rows, and why (for reports/unmet.md and docs/templates.md)
        foreach c [ds::cells::names] {
            set d [ds::validate_cell [ds::read_dict_file [ds::cells::path $c layout]] $t]
            set f [ds::row_faults $d $t [ds::cell_geometry $d $t]]
            if {[llength $f]} { puts "$c: [join $f {; }]" }
        }
    }
    default { puts stderr "usage: stack_rows.tcl aligned|fx|mixed|kit|bound TEMPLATE ..."; exit 2 }
}
