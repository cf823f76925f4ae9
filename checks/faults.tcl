# Damaged copies, made from the clean cell source by mutating its computed geometry.
# Each proc takes and returns the geometry dict of tcl/geometry.tcl.
namespace eval ds::fault {}

# Index of the shape that is a pin's li1 rectangle.
proc ds::fault::pin_shape {geo pin} {
    foreach p [dict get $geo pins] {
        if {[lindex $p 0] eq $pin} { return [lrange $p 1 5] }
    }
    error "fault: no pin $pin"
}
proc ds::fault::replace {geo old new} {
    set S [dict get $geo shapes]
    # Every copy: a pin drawn over its own strap is the same rectangle twice.
    set is [lsearch -all -exact $S $old]
    if {![llength $is]} { error "fault: shape $old not found" }
    foreach i $is { set S [lreplace $S $i $i $new] }
    dict set geo shapes $S
    set P {}
    foreach p [dict get $geo pins] {
        if {[lrange $p 1 5] eq $old} { set p [lreplace $p 1 5 {*}$new] }
        lappend P $p
    }
    dict set geo pins $P
}

# li1 spacing cut below li.3 (0.17): the input pin's li1 is widened to 0.10 um from the output's.
proc ds::fault::li_spacing {geo t} {
    set a [pin_shape $geo A]; set y [pin_shape $geo Y]
    replace $geo $a [lreplace $a 3 3 [expr {[lindex $y 1] - 0.10}]]
}

# The only contact of a node removed: the poly contact of the input gate.
proc ds::fault::no_gate_contact {geo t} {
    dict set geo shapes [lsearch -all -inline -not -index 0 [dict get $geo shapes] polycont]
}

# The input pin shifted 0.12 um to the right, off its li1 track (it still touches its poly
# contact's pad, which alone covers no track crossing).
proc ds::fault::pin_off_track {geo t} {
    set a [pin_shape $geo A]
    lassign $a l x1 y1 x2 y2
    replace $geo $a [list $l [expr {$x1+0.12}] $y1 [expr {$x2+0.12}] $y2]
}

# An inner node cut: the li1 strap that joins an internal net's contacts to its poly contact
# is removed (buf: n1 no longer drives the second stage's gates); in a cell without straps,
# the first li1 wire segment of an internal net (buf_1: n1's loop, cutting its n contact off).
proc ds::fault::cut_strap {geo t} {
    set st [dict get $geo straps]
    if {[dict size $st]} {
        set r [lindex [dict values $st] 0]
    } else {
        # No strap: the first segment of the first li1 wire of an internal net.
        set r {}
        foreach w [dict get $geo wires] {
            lassign $w net layer rects
            if {$layer eq "li" && $net ni {VPWR VGND VPB VNB}} { set r [lindex $rects 0]; break }
        }
        if {$r eq ""} { error "fault: cell has no strap or li1 wire to cut" }
    }
    set S [dict get $geo shapes]
    set i [lsearch -exact $S $r]
    dict set geo shapes [lreplace $S $i $i]
}

proc ds::fault::no_ntap {geo t} {
    dict set geo shapes [lsearch -all -inline -not -index 0 [dict get $geo shapes] nsubdiffcont]
}

# A met1 strip from the VGND rail to the VPWR rail in the cell's middle.
proc ds::fault::rail_short {geo t} {
    set x [expr {[dict get $geo width]/2.0}]
    dict lappend geo shapes [list metal1 [expr {$x-0.07}] 0 [expr {$x+0.07}] [dict get $geo height]]
}

# A tie cell with its resistors' contacts removed: HI and LO float.
proc ds::fault::no_tie_contact {geo t} {
    dict set geo shapes [lsearch -all -inline -not -index 0 [dict get $geo shapes] polycont]
}

# IN and INB swapped on the level shifter's pull-downs (a description fault: it takes and
# returns the cell dict). The n gates on A and INB that share a source contact have their drain
# columns' wiring exchanged, so MN1 (gate A) now pulls Q and MN2 (gate INB) pulls QB: X = !A.
proc ds::fault::desc_swap_in_inb {c t} {
    set gs {}
    foreach col [dict get $c columns] {
        if {[dict get $col kind] eq "gate" && [dict get $col net] in {A INB} && [dict get $col wn] > 0} { dict lappend gs [dict get $col net] [dict get $col slot] }
    }
    set pair {}
    foreach a [dict get $gs A] { foreach b [dict get $gs INB] { if {abs($a - $b) == 2} { set pair [list $a $b] } } }
    if {![llength $pair]} { error "fault: no A and INB pull-downs sharing a contact" }
    lassign $pair a b
    set mid [expr {($a + $b)/2}]
    set da [expr {2*$a - $mid}]; set db [expr {2*$b - $mid}]
    set W {}
    foreach w [dict get $c wires] {
        set path [lmap pt [dict get $w path] {
            set s [lindex $pt 0]
            expr {$s == $da ? [lreplace $pt 0 0 $db] : ($s == $db ? [lreplace $pt 0 0 $da] : $pt)}
        }]
        dict set w path $path
        lappend W $w
    }
    dict set c wires $W
}

# The pass-transistor node of the voltage-buffer shifter cut (a description fault): the n contact
# on the drain side of the pass transistor (the n gate on VDDL), shared with a p contact on the
# same node (Q2), gets a net of its own, so its li1 strap no longer reaches the p contact: the pass
# transistor can no longer pull Q2 down when A falls.
proc ds::fault::desc_cut_pass {c t} {
    set cols [dict get $c columns]
    set pass {}
    foreach col $cols {
        if {[dict get $col kind] eq "gate" && [dict get $col net] eq "VDDL" && [dict get $col wn] > 0} { set pass [dict get $col slot] }
    }
    if {$pass eq ""} { error "fault: no pass transistor (n gate on VDDL)" }
    set C {}; set cut 0
    foreach col $cols {
        if {[dict get $col kind] eq "sd" && abs([dict get $col slot] - $pass) == 1 && [dict get $col n] eq [dict get $col p]} {
            dict set col n "[dict get $col n]_cut"; set cut 1
        }
        lappend C $col
    }
    if {!$cut} { error "fault: the pass transistor's drain column is not shared with a p contact" }
    dict set c columns $C
}

# The threshold band left out (the kit's hd cells draw hvtp over the p row up to the VPWR edge):
# Magic still grows hvtp round each hvt gate, so only the cell-edge convention is lost.
proc ds::fault::no_vt_band {geo t} {
    set I {}
    foreach {layer r} [dict get $geo implants] { if {$layer ni {HVTP LVTN}} { lappend I $layer $r } }
    if {$I eq [dict get $geo implants]} { error "fault: no threshold band to remove" }
    dict set geo implants $I
}

# The implant bands cut back 0.1 um inside the cell's bottom and top edges (the kit's reach
# 0.19 um past them).
proc ds::fault::implant_cut {geo t} {
    set H [dict get $geo height]; set I {}
    foreach {layer r} [dict get $geo implants] {
        lassign $r x0 y0 x1 y1
        if {$layer in {NSDM PSDM} && $y0 < 0} { set y0 0.1 }
        if {$layer in {NSDM PSDM} && $y1 > $H} { set y1 [expr {$H - 0.1}] }
        lappend I $layer [list $x0 $y0 $x1 $y1]
    }
    dict set geo implants $I
}
# Two inputs of a gate that is not symmetric in them exchanged in the layout (a description
# fault): the gates, poly contacts and pins of P and Q swap nets, so the copy builds as cleanly
# as the cell but computes another function (a21oi: !((B1 & A2) | A1)).
proc ds::fault::swap_inputs {c P Q} {
    set sw [list $P $Q $Q $P]
    dict set c columns [lmap col [dict get $c columns] {
        if {[dict get $col kind] eq "gate" && [dict exists $col net] && [dict get $col net] in [list $P $Q]} { dict set col net [string map $sw [dict get $col net]] }
        set col
    }]
    foreach key {polycontacts pinshapes} {
        set d [dict get $c $key]
        set tmp [dict get $d $P]; dict set d $P [dict get $d $Q]; dict set d $Q $tmp
        dict set c $key $d
    }
    return $c
}
proc ds::fault::desc_swap_a1_b1 {c t} { swap_inputs $c A1 B1 }
proc ds::fault::desc_swap_a0_a1 {c t} { swap_inputs $c A0 A1 }

# A sequential cell with the clock of one stage cut: one met1 wire that joins a poly contact of
# its clock to the rest of the net is left out, so that the gates on that contact float (issue 14:
# caught by the clocked model check; a pulse generator's by its stated pulse width). The clock
# nets in order: clkp (a cell's internal true clock: dfxtp_1's CLK-high stages), then the
# clock pin its manifest names (tcl/cells.tcl clock); of the first that has one, the first met1
# wire that starts at a pc poly contact, else at a pp one.
namespace eval ds::fault { variable dir [file dirname [file normalize [info script]]] }
proc ds::fault::desc_cut_stage_clock {c t} {
    variable dir
    if {![llength [info procs ::ds::cells::clock]]} { source [file join $dir .. tcl cells.tcl] }
    foreach net [list clkp [ds::cells::clock [dict get $c name]]] {
        foreach level {pc pp} {
            set W {}; set cut 0
            foreach w [dict get $c wires] {
                set first [lindex [dict get $w path] 0]
                if {!$cut && [dict get $w layer] eq "met1" && [dict get $w net] eq $net && [lindex $first 1] eq $level && [lindex $first 2] eq "v"} { set cut 1; continue }
                lappend W $w
            }
            if {$cut} { dict set c wires $W; return $c }
        }
    }
    error "fault: no met1 wire of the clock from a poly contact"
}

# A met1 shape over the input pin's li1 (a cell wire crossing it, as ls_vbuf's did over X): the
# li1 hit points stay, but the router has no via onto the pin left (checks/pin_access_drt.sh).
proc ds::fault::met1_over_pin {geo t} {
    lassign [pin_shape $geo A] - x1 y1 x2 y2
    dict lappend geo shapes [list metal1 $x1 $y1 $x2 $y2]
}

# A flip-flop with its reset cut from one stage: the first gate on RESET_B (dfrtp_1: the master's
# NAND2, in slot order) takes the net of its stack partner two slots to its left, so that the
# stage computes its other input alone (Mb = !M) and no longer sees the reset; RESET_B's poly
# contact still drives the other stage. In reset the master keeps what it caught: released
# while CLK is high, Q takes it (caught by the clocked model check's clear phase).
proc ds::fault::desc_cut_reset_stage {c t} {
    set cols [dict get $c columns]
    set i [lsearch -exact [lmap col $cols { expr {[dict exists $col net] ? [dict get $col net] : ""} }] RESET_B]
    if {$i < 0} { error "fault: no gate on RESET_B" }
    set s [dict get [lindex $cols $i] slot]
    set j [lsearch -exact [lmap col $cols { dict get $col slot }] [expr {$s - 2}]]
    if {$j < 0 || [dict get [lindex $cols $j] kind] ne "gate"} { error "fault: no gate two slots left of slot $s" }
    set col [lindex $cols $i]
    dict set col net [dict get [lindex $cols $j] net]
    dict set c columns [lreplace $cols $i $i $col]
    return $c
}

# The well island where it stood before issue 19: 0.135 um above the VGND edge (diff/tap.9 kept
# only from the ndiff of our own rows, at ndev.ylo), not from the kit's (hs: 0.135 um from the
# edge; hd: 0.195). A description fault: the island's bottom is computed, not drawn.
proc ds::fault::desc_island_low {c t} {
    proc ::ds::island_bottom {t} {
        set ibot [expr {max(0, [rule nwell_ndiff] - [dict get $t ndev ylo], [rule nwell_s] - [dict get $t nwell ylo])}]
        set iylo [expr {max($ibot + [rule nwell_pdiff], [tap_edge])}]
        list [expr {$iylo - [rule nwell_pdiff]}] $iylo
    }
    return $c
}

# The island's psdm across the VGND edge as before issue 19 (half an implant space past it,
# where the row below's nsdm strip and a tap's psdm stand).
proc ds::fault::desc_psdm_across {c t} {
    proc ::ds::island_implants {island W H im} {
        set ix0 [lindex [dict get $island box] 0]; set sx [dict get $island split]
        lassign [dict get $island mainnsdm] nx0 ny0 - -
        list NSDM [list 0 0 $ix0 [dict get $im nsdm_top]] NSDM [list $sx 0 $nx0 [dict get $im nsdm_top]] \
             NSDM [dict get $island mainnsdm] PSDM [dict get $island mainpsdm] \
             PSDM [list 0 [dict get $im psdm_bot] $nx0 $H] \
             PSDM [list $ix0 0 $sx $H] {*}[dict get $island mainstrips]
    }
    return $c
}

# The n device row starting 0.10 um above the VGND edge: every n diffusion and n gate (and the
# poly endcap below it) that starts at the row's bottom starts there (clean on its own, and
# against the kit's fill; not against its own mirror image across VGND: difftap.3).
proc ds::fault::ndev_low {geo t} {
    set y0 [dict get $t ndev ylo]; set d [expr {$y0 - 0.10}]
    set S {}
    foreach sh [dict get $geo shapes] {
        lassign $sh type x1 y1 x2 y2
        if {($type in {ndiff nfet nfetlvt} && abs($y1 - $y0) < 1e-6) || ($type eq "poly" && abs($y1 - ($y0 - [ds::rule poly_endcap])) < 1e-6)} {
            set sh [list $type $x1 [expr {$y1 - $d}] $x2 $y2]
        }
        lappend S $sh
    }
    if {$S eq [dict get $geo shapes]} { error "fault: no n device at the row's bottom" }
    dict set geo shapes $S
}

# The island's well with the main nwell's overhang: 0.19 um past the VGND edge (the ndiff of
# any row below comes within diff/tap.9).
proc ds::fault::desc_island_edge {c t} {
    proc ::ds::island_bottom {t} {
        set iylo [expr {max([rule nwell_pdiff], [tap_edge])}]
        list [expr {-[dict get $t nwell overhang]}] $iylo
    }
    return $c
}

# The hvtp band stopping 0.10 um short of the VPWR edge (the kit's hd band reaches it: hvtp.2
# against an hd cell across VPWR).
proc ds::fault::hvtp_short {geo t} {
    set H [dict get $geo height]; set I {}; set n 0
    foreach {l r} [dict get $geo implants] {
        if {$l eq "HVTP" && abs([lindex $r 3] - $H) < 1e-6} { lset r 3 [expr {$H - 0.10}]; incr n }
        lappend I $l $r
    }
    if {!$n} { error "fault: no hvtp band at the VPWR edge" }
    dict set geo implants $I
}
