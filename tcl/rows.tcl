# What may stand across a rail from a cell: the rows of a block alternate upright (N) and
# mirrored (FS), so a cell faces whatever the placer puts in the rows above and below, at any x.
# A cell whose edges keep the template's row conventions faces anything that keeps them too
# (ours and the kit's). A cell that breaks one can face only cells that keep it, never another
# of its own kind, and no rule of the kit's can make the placer keep them apart but one: a LEF
# MACRO without X symmetry stands in upright rows only, and two upright rows never touch.
# Sourced after geometry.tcl. (docs/templates.md, "Row conventions".)
namespace eval ds {}

# The row conventions a cell breaks, as sentences (empty: it keeps them all):
#  - a well island: its nwell reaches down to the bottom edge region, where another island
#    across the VGND rail would stand closer than nwell.2a (no row has room to keep them apart);
#  - a threshold implant (hvtp, lvtn: a band piece, or grown by Magic round a gate of that
#    flavour) near a row edge that is neither the full-width band the template draws there
#    (hd's hvtp band at VPWR, reaching the edge) nor at least half an implant space inside the
#    edge where the template draws no band (hs's lvtn stops 0.19 short of VGND): two of them
#    across that rail come closer than hvtp.2/lvtn.2 at some x offset, or touch at a corner.
# geo: the cell's ds::cell_geometry.
proc ds::row_faults {c t geo} {
    set faults {}
    if {[dict exists $c islands]} {
        lappend faults "a well island ([lindex [dict get $c islands] 0]): another island across the VGND rail would stand closer than nwell.2a"
    }
    set W [dict get $geo width]; set H [dict get $geo height]
    set e [rule vt_encl]; set s [rule vt_w]
    foreach flavour {hvt lvt} {
        set layer [dict get $::ds::vt_layer $flavour]
        # the implant's rectangles: band pieces, and each gate of the flavour grown by vt_encl
        set R {}
        foreach {l r} [dict get $geo implants] { if {$l eq $layer} { lappend R $r } }
        foreach sh [dict get $geo shapes] {
            lassign $sh type x0 y0 x1 y1
            foreach dt {nfet pfet} {
                if {[dict exists $::ds::devices $dt $flavour] && $type eq [device $dt $flavour magic]} {
                    lappend R [list [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]]
                }
            }
        }
        foreach edge {bottom top} {
            # the template's convention at this edge: a band reaching it, or nothing within s/2
            set band 0
            foreach dt {nfet pfet} {
                if {![dict exists $t vt $dt band]} continue
                set b [dict get $t vt $dt band]
                if {[dict get $b flavour] eq $flavour && ($edge eq "bottom" ? [dict get $b ylo] <= 1e-9 : [dict get $b yhi] >= $H - 1e-9)} { set band 1 }
            }
            # the zone next to the edge that must be all implant (band) or none
            set depth [expr {$band ? $s : $s/2.0}]
            lassign [expr {$edge eq "bottom" ? [list 0 $depth] : [list [expr {$H - $depth}] $H]}] z0 z1
            set hit 0; set spans {}
            foreach r $R {
                lassign $r x0 y0 x1 y1
                if {$y1 <= $z0 + 1e-9 || $y0 >= $z1 - 1e-9 || $x1 <= 1e-9 || $x0 >= $W - 1e-9} continue
                set hit 1
                if {$y0 <= $z0 + 1e-9 && $y1 >= $z1 - 1e-9} { lappend spans [list $x0 $x1] }
            }
            if {!$hit} continue
            if {$band && [covers $spans 0 $W]} continue
            lappend faults [expr {$band
                ? "$layer near the [expr {$edge eq "bottom" ? "VGND" : "VPWR"}] edge in pieces, not the full-width band"
                : "$layer within [format %.2f $depth] um of the [expr {$edge eq "bottom" ? "VGND" : "VPWR"}] edge"}]
        }
    }
    return $faults
}

# Whether the x spans {{x0 x1} ..} cover a..b.
proc ds::covers {spans a b} {
    set x $a
    foreach sp [lsort -real -index 0 $spans] {
        if {[lindex $sp 0] > $x + 1e-9} { return 0 }
        set x [expr {max($x, [lindex $sp 1])}]
    }
    expr {$x >= $b - 1e-9}
}

# The LEF SYMMETRY of a cell: X Y where it keeps the row conventions, else Y (upright rows only;
# flipping in x changes nothing across a rail).
proc ds::lef_symmetry {c t geo} {
    expr {[llength [row_faults $c $t $geo]] ? "Y" : "X Y"}
}
