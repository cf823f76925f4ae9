# VDDL delivery for the level shifters (sourced by flow/block.tcl when the netlist has any).
# VDDL never touches the shared rails: the shifters stand FIXED in one column, one in every
# other row (the upright ones), and one met2 stripe of the VDDL net runs over their VDDL met1 pins (one via1 on each)
# up to a VDDL pin on the die's top edge. The stripe's column is kept clear of the met4 straps'
# via stacks (checked after the power grid, see vddl::deliver).
namespace eval vddl {
    variable stripe_w 0.48   ;# met2 stripe width (um)
    variable col {}          ;# x of the stripe centre (dbu), set by vddl::place
    variable pins {}         ;# {x y} of each VDDL pin's met1 centre (dbu)
}

# The centre of the VDDL pin's met1 shape in master coordinates (dbu).
proc vddl::pin_centre {master} {
    set mt [$master findMTerm VDDL]
    if {$mt eq "NULL"} { error "[$master getName] has no VDDL pin" }
    foreach mp [$mt getMPins] {
        foreach g [$mp getGeometry] {
            if {[[$g getTechLayer] getName] eq "met1"} {
                return [list [expr {([$g xMin] + [$g xMax]) / 2}] [expr {([$g yMin] + [$g yMax]) / 2}]]
            }
        }
    }
    error "[$master getName]: VDDL has no met1 shape"
}

# Where a via stack (the tech vias VIAS, e.g. M1M2_PR M2M3_PR) reaches the VDDL pin of a master:
# {x y strap} in master coordinates (dbu). The pin's met1 centre when the stack's pads and cut
# keep their spacing there from the master's other metal (met1 0.14, met2 0.14, via cut 0.17);
# else the nearest such point straight above or below it, joined to the pin by a met1 strap
# (strap: {x1 y1 x2 y2}, "" when none is needed). ls_rcc_lh_1 runs its A pin's met2 over its
# VDDL pin: a via there shorted A to VDDL.
proc vddl::access {master vias} {
    set tech [[ord::get_db] getTech]
    set um {{v} { expr {round($v * [[ord::get_db_block] getDbUnitsPerMicron])} }}
    set rects {}   ;# layer -> boxes of the master that the stack must keep clear of
    set pin {}
    foreach mt [$master getMTerms] {
        foreach mp [$mt getMPins] {
            foreach g [$mp getGeometry] {
                set l [$g getTechLayer]; if {$l eq "NULL"} continue
                set b [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]]
                if {[$mt getName] eq "VDDL"} {
                    if {[$l getName] eq "met1" && $pin eq ""} { set pin $b }
                    continue
                }
                dict lappend rects [$l getName] $b
            }
        }
    }
    if {$pin eq ""} { error "[$master getName]: VDDL has no met1 shape" }
    foreach g [$master getObstructions] {
        set l [$g getTechLayer]; if {$l eq "NULL"} continue
        dict lappend rects [$l getName] [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]]
    }
    set space [dict create met1 [apply $um 0.14] met2 [apply $um 0.14] via [apply $um 0.17]]
    # the stack's shapes round (0, 0), by layer
    set stack {}
    foreach vn $vias {
        set v [$tech findVia $vn]
        if {$v eq "NULL"} { error "no tech via $vn" }
        foreach b [$v getBoxes] {
            set l [$b getTechLayer]
            if {$l ne "NULL"} { dict lappend stack [$l getName] [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }
        }
    }
    lassign $pin x1 y1 x2 y2
    set px [expr {($x1 + $x2) / 2}]; set py [expr {($y1 + $y2) / 2}]
    set clash {{a b g} {
        lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
        expr {$ax1 < $bx2 + $g && $ax2 > $bx1 - $g && $ay1 < $by2 + $g && $ay2 > $by1 - $g}
    }}
    set step [apply $um 0.005]
    for {set k 0} {$k < 400} {incr k} {
        set y [expr {$py + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $step}]
        set ok 1; set strap ""
        foreach {ln boxes} $stack {
            if {![dict exists $space $ln]} continue
            foreach sb $boxes {
                lassign $sb sx1 sy1 sx2 sy2
                set r [list [expr {$px + $sx1}] [expr {$y + $sy1}] [expr {$px + $sx2}] [expr {$y + $sy2}]]
                if {$ln eq "met1" && ([lindex $r 1] < $y1 || [lindex $r 3] > $y2)} {
                    # the strap from the pad to the pin, as wide as the pin (a strap taller than
                    # wide over the cell counts as a blocking supply wire in OpenROAD's placement
                    # check, as the met2 stubs did)
                    set strap [list $x1 [expr {min([lindex $r 1], $y1)}] $x2 [expr {max([lindex $r 3], $y2)}]]
                    set r $strap
                }
                if {[dict exists $rects $ln]} {
                    foreach mb [dict get $rects $ln] { if {[apply $clash $r $mb [dict get $space $ln]]} { set ok 0; break } }
                }
                if {!$ok} break
            }
            if {!$ok} break
        }
        if {$ok} { return [list $px $y $strap] }
    }
    error "[$master getName]: no point on or next to its VDDL pin where $vias fit"
}

# Place the shifters (list of dbInst) in a column near x = core left + xfrac * core width,
# one in each upright row (R0, every other row) from near the middle up, avoiding the taps
# already placed. Returns the stripe's x (um) for keeping I/O pins off it.
proc vddl::place {insts xfrac} {
    variable col; variable pins
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
    # Each shifter upright (N) in an upright row: a cell bound to upright rows (tcl/rows.tcl,
    # ls_conv_lh_1 with its VDDL well island) has SYMMETRY Y only, and two upright rows never
    # touch, so no island faces another across a rail (nwell.2a). The first near the middle.
    set n [llength $insts]
    set r0 [expr {max(0, [llength $rows] / 2 - $n)}]
    while {$r0 < [llength $rows] && [[lindex $rows $r0] getOrient] ne "R0"} { incr r0 }
    set myrows {}
    for {set k 0} {$k < $n} {incr k} { lappend myrows [expr {$r0 + 2 * $k}] }
    if {[lindex $myrows end] >= [llength $rows]} { error "not enough rows for $n level shifters" }
    set myrows [lmap k $myrows { lindex $rows $k }]
    set master [[lindex $insts 0] getMaster]
    set w [$master getWidth]; set h [$master getHeight]
    set site [[lindex $rows 0] getSite]; set sw [$site getWidth]
    lassign [pin_centre $master] px py
    set x [expr {[$core xMin] + int($xfrac * [$core dx] / $sw) * $sw}]
    # Step right, one site at a time, until no inst of those rows overlaps the column.
    for {set tries 0} {$tries < 1000} {incr tries; incr x $sw} {
        set clash 0
        foreach r $myrows {
            set rb [$r getBBox]
            foreach i [$block getInsts] {
                if {[lsearch -exact $insts $i] >= 0} continue
                set b [$i getBBox]
                if {[$b yMin] < [$rb yMax] && [$b yMax] > [$rb yMin] && [$b xMin] < $x + $w && [$b xMax] > $x} { set clash 1; break }
            }
            if {$clash} break
        }
        if {!$clash} break
    }
    if {$clash} { error "no free column for the level shifters" }
    set pins {}
    foreach inst $insts r $myrows {
        set rb [$r getBBox]
        if {[$r getOrient] ne "R0"} { error "level shifter row at y [$rb yMin] is [$r getOrient], want R0" }
        $inst setOrient R0
        $inst setLocation $x [$rb yMin]
        $inst setPlacementStatus FIRM
        lappend pins [list [expr {$x + $px}] [expr {[$rb yMin] + $py}]]
    }
    set col [expr {$x + $px}]
    set dbu [$block getDbUnitsPerMicron]
    return [list [expr {double($col) / $dbu}]]
}

# The boxes {x1 y1 x2 y2} (dbu) of a special wire on one layer (met2 or another): its wires and its vias' pads.
proc vddl::met2_boxes {swire m2} {
    set boxes {}
    foreach b [$swire getWires] {
        if {[$b isVia]} {
            set v [$b getTechVia]; if {$v eq "NULL"} { set v [$b getBlockVia] }
            lassign [$b getViaXY] vx vy
            foreach vb [$v getBoxes] {
                if {[$vb getTechLayer] eq $m2} { lappend boxes [list [expr {$vx + [$vb xMin]}] [expr {$vy + [$vb yMin]}] [expr {$vx + [$vb xMax]}] [expr {$vy + [$vb yMax]}]] }
            }
        } elseif {[$b getTechLayer] eq $m2} { lappend boxes [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }
    }
    return $boxes
}

# After the power grid: the VDDL stripe, a via1 on each shifter's VDDL pin, the VDDL pin.
proc vddl::deliver {} {
    variable col; variable pins; variable stripe_w
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set dbu [$block getDbUnitsPerMicron]
    set m2 [$tech findLayer met2]
    set via [$tech findVia M1M2_PR]
    set net [$block findNet VDDL]
    if {$net eq "NULL"} { error "no VDDL net (global_connect)" }
    $net setSpecial; $net setSigType POWER
    set die [$block getDieArea]
    set hw [expr {round($stripe_w * $dbu / 2)}]
    set ylo [expr {[tcl::mathfunc::min {*}[lmap p $pins { lindex $p 1 }]] - round(0.3 * $dbu)}]
    set x1 [expr {$col - $hw}]; set x2 [expr {$col + $hw}]
    # Nothing of VPWR/VGND on met2 may come within 0.3 um of the stripe (met4 via stacks).
    foreach pn {VPWR VGND} {
        foreach sw [[$block findNet $pn] getSWires] {
            foreach bb [met2_boxes $sw $m2] {
                lassign $bb bx1 by1 bx2 by2
                set g [expr {round(0.3 * $dbu)}]
                if {$bx1 < $x2 + $g && $bx2 > $x1 - $g && $by2 > $ylo - $g} {
                    error "VDDL stripe at x [expr {double($col) / $dbu}] runs into $pn met2 at ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
    set sw [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $sw $m2 $x1 $ylo $x2 [$die yMax] STRIPE
    foreach p $pins { odb::dbSBox_create $sw $via [lindex $p 0] [lindex $p 1] STRIPE }
    set bt [odb::dbBTerm_create $net VDDL]
    $bt setIoType INOUT; $bt setSigType POWER
    set bp [odb::dbBPin_create $bt]
    odb::dbBox_create $bp $m2 $x1 [expr {[$die yMax] - round(0.5 * $dbu)}] $x2 [$die yMax]
    $bp setPlacementStatus FIRM
    return [llength $pins]
}
