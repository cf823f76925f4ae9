# Two supplies in one block (sourced by flow/block.tcl when the netlist has a VDDL domain,
# flow/synth.tcl's lo_<n> cells). The floorplan, bottom to top:
#   the VDDL band: an even number of rows (upright first, so that both of its edges are
#     VGND rails) holding the lo_ cells: an OpenROAD voltage domain (region and group PD_LO,
#     placement fenced); every instance standing in it (lo_ cells, taps, fill) has its VPWR
#     and VPB on VDDL (domains::connect), its own pdn grid: VDDL/VGND followpins and met4
#     straps, VDDL's pin on met4;
#   two gap rows without rows (OpenROAD's -gap): the band's nwells are VDDL, the core's VPWR;
#   the shelf: the first three core rows (upright, mirrored, upright); the level shifters stand
#     there in pairs, one cell kind per pair at one x, one in each upright row (rows 0 and 2),
#     each in an orientation its LEF allows (a cell bound to upright rows, tcl/rows.tcl, has
#     SYMMETRY Y only: docs/templates.md, "Row conventions"), the mirrored row between them
#     holding fill only over the pair, so that one met3 stub per pair joins both VDDL pins to
#     the band's top VDDL rail (via1 and via2 at each) across the gap (domains::deliver);
#   the core rows (VPWR): the rest, with the core grid (followpins, met4/met5 straps, pins met5).
# VGND of the band and of the core meet through met2 bars across the gap (via1 on both rails).
# The VDDL pin's centre and a special wire's met2 boxes: flow/vddl.tcl.
source [file join [file dirname [file normalize [info script]]] vddl.tcl]
namespace eval domains {
    variable region PD_LO
    variable gap_rows 2
    variable stub_w 0.48       ;# met3 stub and met2 bar width (um)
    variable strap {w 1.6 pitch 27.0 core_offset 13.5 band_offset 6.75}
    variable met5 {w 1.6 pitch 10 offset 5}   ;# the core grid's met5 straps; pitch and offset in rows
    variable clear 1.6         ;# stubs and bars keep this far (um) from any met4 strap axis
    variable band {}           ;# {x1 y1 x2 y2} of the band (dbu)
    variable shelf {}          ;# y of the shelf's bottom edge (dbu)
    variable stubs {}          ;# {x ylo yhi pins} per shifter pair (dbu)
}

proc domains::um {v} { expr {round($v * [[ord::get_db_block] getDbUnitsPerMicron])} }

# Area (um2) of the netlist's instances: {lo hi}.
proc domains::areas {} {
    set block [ord::get_db_block]; set dbu [$block getDbUnitsPerMicron]
    set lo 0.0; set hi 0.0
    foreach i [$block getInsts] {
        set m [$i getMaster]
        set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
        if {[string match lo_* [$i getName]]} { set lo [expr {$lo + $a}] } else { set hi [expr {$hi + $a}] }
    }
    list $lo $hi
}

# Floorplan at utilization util (%) of the rows each domain gets; returns {band rows, core rows}.
proc domains::floorplan {util site sitew H margin} {
    variable region; variable gap_rows; variable band; variable shelf
    lassign [areas] alo ahi
    set u [expr {$util / 100.0}]
    set W [expr {ceil(sqrt(($alo + $ahi) / $u) / $sitew) * $sitew}]
    # The shelf holds the shifter pairs side by side, each with its tap cell, each stepped off
    # the met4 strap axes (an axis every half strap pitch of either grid, a stub clear of each
    # by `clear`: up to 2 x clear lost per pair), with a quarter more room to step off the
    # row taps and the other pairs: the die is at least that wide.
    set block [ord::get_db_block]; set dbu [$block getDbUnitsPerMicron]
    set tapw [expr {[[[ord::get_db] findMaster [dict get $::ROLE tap]] getWidth] / double($dbu)}]
    # The row between each pair's two cells is kept free of logic (domains::place_shifters:
    # fill only), and each shifter has a tap cell: that area is the VPWR rows' too (left out, the logic
    # of the VPWR domain had a row or less to itself and global placement diverged, GPL-0305).
    set ws 0.0; set blocked 0.0
    foreach i [$block getInsts] {
        if {[regexp {^ls_(\d+)$} [$i getName] -> k] && $k % 2 == 0} {
            variable clear
            set w [expr {[[$i getMaster] getWidth] / double($dbu)}]
            set ws [expr {$ws + $w + $tapw + 2 * $clear}]
            set blocked [expr {$blocked + ($w + $tapw) * $H + 2 * $tapw * $H}]
        }
    }
    set W [expr {max($W, ceil(1.25 * $ws / $sitew) * $sitew)}]
    set nb [expr {max(2, int(ceil($alo / $u / $W / $H)))}]
    if {$nb % 2} { incr nb }
    set nh [expr {max(3, int(ceil(($ahi / $u + $blocked) / $W / $H)))}]
    # The core grid's met5 straps (domains::pdn: VPWR and VGND half a pitch apart, the first at
    # the offset) need the core that tall: a wide shelf must not leave it too low (PDN-0185).
    variable met5
    set tall [expr {([dict get $met5 offset] + [dict get $met5 pitch] / 2.0) * $H + [dict get $met5 w]}]
    set nh [expr {max($nh, int(ceil($tall / $H)) - $nb - $gap_rows)}]
    set x0 [expr {ceil($margin / $sitew) * $sitew}]; set y0 [expr {ceil($margin / $H) * $H}]
    set x1 [expr {$x0 + $W}]; set yb [expr {$y0 + $nb * $H}]
    set y1 [expr {$yb + ($gap_rows + $nh) * $H}]
    create_voltage_domain $region -area [list $x0 $y0 $x1 $yb]
    # -gap: rows within this distance of the band are left out (2 rows: H + a little).
    initialize_floorplan -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] \
        -core_area [list $x0 $y0 $x1 $y1] -site $site -gap [expr {($gap_rows - 1) * $H + 0.01}]
    set block [ord::get_db_block]
    set band [list [um $x0] [um $y0] [um $x1] [um $yb]]
    set shelf [um [expr {$yb + $gap_rows * $H}]]
    # The rows: band rows upright first, none in the gap, the shelf upright first.
    foreach r [$block getRows] {
        set ry [lindex [$r getOrigin] 1]
        if {$ry >= [um $yb] && $ry < $shelf} { error "domains: a row in the gap at y $ry" }
        if {$ry == [um $y0] || $ry == $shelf} {
            if {[$r getOrient] ne "R0"} { error "domains: row at $ry is [$r getOrient], want R0" }
        }
    }
    set g [$block findGroup $region]
    if {$g eq "NULL"} { error "domains: no group $region" }
    foreach i [$block getInsts] { if {[string match lo_* [$i getName]]} { $g addInst $i } }
    list $nb $nh
}

# The x axes (dbu) of every met4 strap of both grids (domains::pdn draws them).
proc domains::strap_axes {} {
    variable strap; variable band
    set x0 [lindex $band 0]; set x1 [lindex $band 2]
    set axes {}
    foreach o [list [dict get $strap core_offset] [dict get $strap band_offset]] {
        # each grid alternates its two nets: an axis every half pitch
        for {set x [expr {$x0 + [um $o]}]} {$x < $x1} {incr x [um [expr {[dict get $strap pitch] / 2}]]} { lappend axes $x }
    }
    return $axes
}
proc domains::clear_of {x axes} {
    variable clear
    foreach a $axes { if {abs($x - $a) < [um $clear]} { return 0 } }
    return 1
}

# Stand the shifters (dbInst list, an even number, pairs of one master in order) in the shelf:
# pair k's two cells at one x, the first in shelf row 0 and the second in shelf row 2 (both
# upright, N: every shifter's LEF allows it, and a cell bound to upright rows allows no other
# row), each with a tap cell (tapmaster) on its left in place of the row taps they cover; the
# mirrored row 1 between them holds fill only over the pair. Pair k near x = (k + 1/2) /
# npairs of the core width, stepped right (one site at a time) off the taps and the other
# pairs, and its stub clear of the straps.
proc domains::place_shifters {insts tapmaster} {
    variable shelf; variable stubs; variable band
    set block [ord::get_db_block]
    if {[llength $insts] % 2} { error "domains: an odd number of level shifters" }
    set rows {}; set between ""
    foreach r [$block getRows] {
        set ry [lindex [$r getOrigin] 1]; set rh [[$r getSite] getHeight]
        if {$ry == $shelf || $ry == $shelf + 2 * $rh} { lappend rows $r }
        if {$ry == $shelf + $rh} { set between $r }
    }
    set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows]
    if {[llength $rows] != 2 || $between eq ""} { error "domains: want three shelf rows from y $shelf" }
    foreach r $rows { if {[$r getOrient] ne "R0"} { error "domains: shelf row at y [lindex [$r getOrigin] 1] is [$r getOrient], want R0" } }
    set sw [[[lindex $rows 0] getSite] getWidth]
    set x0 [lindex $band 0]; set W [expr {[lindex $band 2] - $x0}]
    set npairs [expr {[llength $insts] / 2}]
    set axes [strap_axes]
    # A shifter's main nwell is cut around its island (docs/templates.md): the piece left of
    # the cut reaches a tap only through the cells on its left (none at the core's edge), so
    # each shifter gets a tap cell of its own just left of it.
    set tapm [[ord::get_db] findMaster $tapmaster]
    if {$tapm eq "NULL"} { error "domains: no tap master $tapmaster" }
    set tw [$tapm getWidth]
    set taken {}   ;# {x1 x2} of pairs placed
    set stubs {}
    for {set k 0} {$k < $npairs} {incr k} {
        set a [lindex $insts [expr {2 * $k}]]; set b [lindex $insts [expr {2 * $k + 1}]]
        set m [$a getMaster]
        if {[$b getMaster] ne $m} { error "domains: pair [$a getName] [$b getName] of two masters" }
        set w [$m getWidth]; set h [$m getHeight]
        lassign [vddl::access $m {M1M2_PR M2M3_PR}] px py strap
        set x [expr {max($x0 + $tw, $x0 + int((($k + 0.5) * $W / $npairs - $w / 2.0) / $sw) * $sw)}]
        for {set tries 0} {$tries < 2000} {incr tries; incr x $sw} {
            if {$x + $w > [lindex $band 2]} { set x [expr {$x0 + $tw}] }
            if {![clear_of [expr {$x + $px}] $axes]} continue
            set clash 0
            foreach t $taken { if {$x - $tw < [lindex $t 1] && $x + $w > [lindex $t 0]} { set clash 1 } }
            foreach r $rows {
                set rb [$r getBBox]
                foreach i [$block getInsts] {
                    if {[$i getPlacementStatus] eq "NONE" || $i in $insts} continue
                    # row taps under the pair give way (below): its own taps take their place
                    if {[[$i getMaster] getType] eq "CORE_WELLTAP" && ![string match TAP_LS_* [$i getName]]} continue
                    set bb [$i getBBox]
                    if {[$bb yMin] < [$rb yMax] && [$bb yMax] > [$rb yMin] && [$bb xMin] < $x + $w && [$bb xMax] > $x - $tw} { set clash 1; break }
                }
            }
            if {!$clash} break
        }
        if {$clash} { error "domains: no free column for shifter pair $k" }
        lappend taken [list [expr {$x - $tw}] [expr {$x + $w}]]
        # The mirrored row between the pair's two cells, across the first one's VPWR rail and
        # the second one's VGND rail, holds no logic and no tap over the pair: fill only. An lvt
        # shifter's lvtn stops 0.135 um short of VGND where a ds333 gate's starts 0.19 past it
        # (lvtn.2, 0.38 um: KLayout found ls_conv_lvt_lh_1 under inv_1); an island shifter's
        # psdm reaches 0.19 um past it and a tap's psdm beside that left a 0.155 um sliver
        # (psdm.1: ds272 ls_dcl_lh_1 and ls_rcc_lvt_lh_1 under tap_1). The row's taps over the
        # pair move to its two ends (no diffusion between them: fill), which keeps every cell of
        # that row as near a tap as before.
        set yb [lindex [$between getOrigin] 1]
        set r3b [$between getBBox]
        foreach i [$block getInsts] {
            set bb [$i getBBox]
            if {[[$i getMaster] getType] eq "CORE_WELLTAP" && [$bb yMin] == $yb && [$bb xMax] > $x && [$bb xMin] < $x + $w} { odb::dbInst_destroy $i }
        }
        foreach e [list [expr {$x - $tw}] [expr {$x + $w}]] {
            if {$e < [$r3b xMin] || $e + $tw > [$r3b xMax]} continue
            set free 1
            foreach i [$block getInsts] {
                set bb [$i getBBox]
                if {[$i getPlacementStatus] ne "NONE" && [$bb yMin] == $yb && [$bb xMin] < $e + $tw && [$bb xMax] > $e} { set free 0 }
            }
            if {!$free} continue
            set tap [odb::dbInst_create $block $tapm TAP_LS_[$a getName]_$e]
            $tap setOrient [$between getOrient]; $tap setLocation $e $yb; $tap setPlacementStatus FIRM
        }
        odb::dbBlockage_create $block $x $yb [expr {$x + $w}] [expr {$yb + [$r3b dy]}]
        # The row taps the pair covers go: the tap left of each shifter and the shifter's own
        # main-nwell tap at its right end serve both sides (Magic's LU.2/LU.3 judge it).
        foreach r $rows {
            set rb [$r getBBox]
            foreach i [$block getInsts] {
                set bb [$i getBBox]
                if {[[$i getMaster] getType] eq "CORE_WELLTAP" && ![string match TAP_LS_* [$i getName]]
                    && [$bb yMin] == [$rb yMin] && [$bb xMin] < $x + $w && [$bb xMax] > $x - $tw} { odb::dbInst_destroy $i }
            }
        }
        set pins {}
        foreach inst [list $a $b] r $rows {
            set ry [lindex [$r getOrigin] 1]
            # upright (R0 = N): the orientation every shifter's LEF allows
            $inst setOrient R0
            $inst setLocation $x $ry
            $inst setPlacementStatus FIRM
            set tap [odb::dbInst_create $block $tapm TAP_LS_[$inst getName]]
            $tap setOrient R0; $tap setLocation [expr {$x - $tw}] $ry; $tap setPlacementStatus FIRM
            set st ""
            if {$strap ne ""} {
                lassign $strap s1 s2 s3 s4
                set st [list [expr {$x + $s1}] [expr {$ry + $s2}] [expr {$x + $s3}] [expr {$ry + $s4}]]
            }
            lappend pins [list [expr {$x + $px}] [expr {$ry + $py}] $st]
        }
        lappend stubs [list [expr {$x + $px}] $pins]
    }
    return [llength $stubs]
}

# VPWR and VPB of every instance standing in the band on VDDL (after global_connect; again
# after any instance is added: fill, clock buffers).
proc domains::connect {} {
    variable band
    set block [ord::get_db_block]
    global_connect
    set vddl [$block findNet VDDL]
    if {$vddl eq "NULL"} { set vddl [odb::dbNet_create $block VDDL] }
    $vddl setSpecial; $vddl setSigType POWER
    lassign $band bx1 by1 bx2 by2
    set n 0
    foreach i [$block getInsts] {
        set b [$i getBBox]
        if {[$i getPlacementStatus] eq "NONE" || [$b yMin] < $by1 || [$b yMax] > $by2} continue
        foreach p {VPWR VPB} {
            set it [$i findITerm $p]
            if {$it ne "NULL"} { $it disconnect; $it connect $vddl; $it setSpecial }
        }
        incr n
    }
    return $n
}

# Every lo_ cell in the band, nothing but lo_ cells and physical cells there.
proc domains::check_fence {physical} {
    variable band
    lassign $band bx1 by1 bx2 by2
    set bad {}
    foreach i [[ord::get_db_block] getInsts] {
        set b [$i getBBox]
        set in [expr {[$b yMin] >= $by1 && [$b yMax] <= $by2}]
        set lo [string match lo_* [$i getName]]
        if {$lo && !$in} { lappend bad "[$i getName] outside the band" }
        if {!$lo && $in && [[$i getMaster] getName] ni $physical} { lappend bad "[$i getName] ([[$i getMaster] getName]) in the band" }
    }
    if {[llength $bad]} { error "domains: [join [lrange $bad 0 9] {; }]" }
}

# Both grids. VPWR/VGND over the core rows (pins on met5), VDDL/VGND over the band (pins on met4).
proc domains::pdn {H railw} {
    variable region; variable strap
    set_voltage_domain -name CORE -power VPWR -ground VGND
    set_voltage_domain -name $region -region $region -power VDDL -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met5
    add_pdn_stripe -grid grid -layer met1 -width $railw -followpins
    add_pdn_stripe -grid grid -layer met4 -width [dict get $strap w] -pitch [dict get $strap pitch] -offset [dict get $strap core_offset]
    variable met5
    add_pdn_stripe -grid grid -layer met5 -width [dict get $met5 w] -pitch [expr {[dict get $met5 pitch] * $H}] -offset [expr {[dict get $met5 offset] * $H}]
    add_pdn_connect -grid grid -layers {met1 met4}
    add_pdn_connect -grid grid -layers {met4 met5}
    define_pdn_grid -name band -voltage_domains $region -pins met4
    add_pdn_stripe -grid band -layer met1 -width $railw -followpins
    add_pdn_stripe -grid band -layer met4 -width [dict get $strap w] -pitch [dict get $strap pitch] -offset [dict get $strap band_offset]
    add_pdn_connect -grid band -layers {met1 met4}
    pdngen
}

# After the grids: per shifter pair a met3 stub from the band's top VDDL rail up over both
# VDDL pins (a via1 + via2 stack on each and on the rail); VGND bars on met2 across the gap,
# clear of the shifter pairs. The stubs are met3, not met2: OpenROAD's placement check counts
# a vertical met2 supply wire over a cell with met1 or met2 pins as a blocked cell, pixel by
# pixel (DPL-0010 "Blocked layers"), and a pair's stub cannot help crossing its own cells.
# Checks that nothing of another supply's met2 or met3 comes within 0.3 um of them.
# Returns {stubs bars}.
proc domains::deliver {H} {
    variable stubs; variable band; variable shelf; variable stub_w
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set m1 [$tech findLayer met1]; set m2 [$tech findLayer met2]; set m3 [$tech findLayer met3]
    set via1 [$tech findVia M1M2_PR]; set via2 [$tech findVia M2M3_PR]
    set hw [expr {[um $stub_w] / 2}]
    set railv [expr {[lindex $band 3] - [um $H]}]   ;# the band's top VDDL rail
    set railg [lindex $band 3]                      ;# the band's top VGND rail
    set boxes {}   ;# {net layer x1 y1 x2 y2}
    # a via stack's met2 pad (the larger of via1's and via2's)
    set pad {{x y} { list [expr {$x - [domains::um 0.14]}] [expr {$y - [domains::um 0.185]}] [expr {$x + [domains::um 0.14]}] [expr {$y + [domains::um 0.185]}] }}
    set vddl [$block findNet VDDL]; set vgnd [$block findNet VGND]
    set sv [odb::dbSWire_create $vddl ROUTED]
    set spans {}   ;# x ranges (dbu) of the shifter pairs' stubs, kept clear by the bars
    foreach s $stubs {
        lassign $s x pins
        set ytop [expr {[tcl::mathfunc::max {*}[lmap p $pins { lindex $p 1 }]] + [um 0.3]}]
        odb::dbSBox_create $sv $m3 [expr {$x - $hw}] [expr {$railv - [um 0.3]}] [expr {$x + $hw}] $ytop STRIPE
        lappend boxes [list VDDL met3 [expr {$x - $hw}] [expr {$railv - [um 0.3]}] [expr {$x + $hw}] $ytop]
        foreach p [concat [list [list $x $railv ""]] $pins] {
            lassign $p px py st
            odb::dbSBox_create $sv $via1 $px $py STRIPE
            odb::dbSBox_create $sv $via2 $px $py STRIPE
            # a met1 strap from the pin to a via stack beside it (vddl::access)
            if {$st ne ""} { odb::dbSBox_create $sv $m1 {*}$st STRIPE }
            lappend boxes [concat VDDL met2 [apply $pad $px $py]]
        }
    }
    # VGND bars: midway between strap axes, clear of the stubs and off the shifters' columns
    # (a met2 bar reaches into the shelf's first row: the same placement check), three across.
    set sg [odb::dbSWire_create $vgnd ROUTED]
    set axes [lsort -integer [strap_axes]]
    set ls {}
    foreach i [$block getInsts] {
        if {[regexp {^ls_\d+$} [$i getName]]} { set bb [$i getBBox]; lappend ls [list [$bb xMin] [$bb xMax]] }
    }
    set cand {}
    foreach a [lrange $axes 0 end-1] b [lrange $axes 1 end] {
        set x [expr {($a + $b) / 2}]
        set ok 1
        foreach s $stubs { if {abs($x - [lindex $s 0]) < [um 2.0]} { set ok 0 } }
        foreach r $ls { if {$x + $hw > [lindex $r 0] - [um 0.46] && $x - $hw < [lindex $r 1] + [um 0.46]} { set ok 0 } }
        if {$ok} { lappend cand $x }
    }
    if {[llength $cand] < 1} { error "domains: no room for a VGND bar across the gap" }
    set n [llength $cand]
    set bars [lsort -unique [lmap k {0 1 2} { lindex $cand [expr {$k * ($n - 1) / 2}] }]]
    foreach x $bars {
        odb::dbSBox_create $sg $m2 [expr {$x - $hw}] [expr {$railg - [um 0.3]}] [expr {$x + $hw}] [expr {$shelf + [um 0.3]}] STRIPE
        odb::dbSBox_create $sg $via1 $x $railg STRIPE
        odb::dbSBox_create $sg $via1 $x $shelf STRIPE
        lappend boxes [list VGND met2 [expr {$x - $hw}] [expr {$railg - [um 0.3]}] [expr {$x + $hw}] [expr {$shelf + [um 0.3]}]]
    }
    # Nothing of another supply on met2 or met3 within 0.3 um (the grids' via stacks).
    set g [um 0.3]
    foreach pn {VPWR VGND VDDL} {
        foreach sw [[$block findNet $pn] getSWires] {
            if {$sw eq $sv || $sw eq $sg} continue
            foreach lay [list $m2 $m3] {
                foreach bb [vddl::met2_boxes $sw $lay] {
                    lassign $bb ax1 ay1 ax2 ay2
                    foreach box $boxes {
                        lassign $box net ln x1 y1 x2 y2
                        if {$ln eq [$lay getName] && $net ne $pn && $ax1 < $x2 + $g && $ax2 > $x1 - $g && $ay1 < $y2 + $g && $ay2 > $y1 - $g} {
                            error "domains: $net $ln at ($x1 $y1 $x2 $y2) runs into $pn $ln at ($ax1 $ay1 $ax2 $ay2)"
                        }
                    }
                }
            }
        }
    }
    list [llength $stubs] [llength $bars]
}
