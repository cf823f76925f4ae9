# From a validated cell description and a template, compute the cell's shapes.
# Pure Tcl (no Magic): returns a dict with
#   width, height
#   shapes  {{magic_type x1 y1 x2 y2} ...}      in um, painted in this order
#   pins    {{name layer x1 y1 x2 y2 index dir use} ...}
#   straps  {NET {locali x1 y1 x2 y2} ...}         the li1 straps (also in shapes)
#   implants {NSDM {x1 y1 x2 y2} PSDM {...} ...}   written as Magic mask hints
# Everything template-specific comes from the template dict; rule values from rules.tcl.
namespace eval ds {}
source [file join [file dirname [file normalize [info script]]] island.tcl]

proc ds::rect {type x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [expr {round([set $v]*1000.0)/1000.0}] }
    if {$x2 <= $x1 || $y2 <= $y1} { error "drawshift: internal: empty $type rect $x1 $y1 $x2 $y2" }
    list $type $x1 $y1 $x2 $y2
}

# Height of an upright tap (licon.7's 0.12 above and below its licon, and the tap area rule).
proc ds::tap_height {} {
    expr {max([rule licon] + 2*[rule tap_licon1], ceil([rule sdm_area]/[rule licon]/0.01)*0.01)}
}

# Diffusion groups of one side (n or p): runs of columns that carry a device or contact on that
# side, consecutive in slots as close as the rules let them be (1 apart: contact next to gate;
# 2 apart: two gates in series; more for long gates: join_gap). A larger gap is a diffusion break.
# A contact column with no contact on this side ('-') between two gates in series does not break
# it: the series stack shares one diffusion under the other side's contact (nand's middle PMOS
# contact over its NMOS stack).
proc ds::diff_groups {cols side cp} {
    set w [expr {$side eq "n" ? "wn" : "wp"}]
    set groups {}; set cur {}; set last -99
    foreach col $cols {
        switch -- [dict get $col kind] {
            sd   { set on [expr {[dict get $col $side] ne "-"}] }
            node { set on 1 }
            default { set on [expr {[dict get $col $w] > 0}] }
        }
        if {!$on && [dict get $col kind] eq "sd"} continue
        if {!$on} { if {[llength $cur]} { lappend groups $cur; set cur {} }; set last -99; continue }
        set s [dict get $col slot]
        if {[llength $cur] && $s - $last != [join_gap [lindex $cur end] $col $cp]} { lappend groups $cur; set cur {} }
        lappend cur $col
        set last $s
    }
    if {[llength $cur]} { lappend groups $cur }
    return $groups
}

# A gate's length (poly width): its column's l, or the minimum.
proc ds::gate_l {col} {
    expr {[dict exists $col l] ? [dict get $col l] : [rule poly_w]}
}

# The slot gap at which two neighbouring columns share a diffusion: contact to gate 1 slot and
# gate to gate 2, or as many as a long gate needs (licon.11 from a contact, poly.2 between gates).
proc ds::join_gap {a b cp} {
    # a node column is bare diffusion (a longer series node): one slot to anything
    if {"node" in [list [dict get $a kind] [dict get $b kind]]} { return 1 }
    set ga [expr {[dict get $a kind] eq "gate"}]; set gb [expr {[dict get $b kind] eq "gate"}]
    if {$ga && $gb} {
        set d [expr {([gate_l $a] + [gate_l $b])/2.0 + [rule poly_s]}]; set base 2
    } elseif {$ga || $gb} {
        set g [expr {$ga ? $a : $b}]
        set d [expr {[rule licon]/2.0 + [rule licon_gate] + [gate_l $g]/2.0}]; set base 1
    } else { return 1 }
    expr {max($base, int(ceil($d/$cp - 1e-9)))}
}

# Named heights inside a row, for wires and metal pins: n and p over the device rows' contacts
# (one met1 space clear of the rails' met1), pc on the poly contacts, l and u halfway between.
proc ds::level_y {t lv} {
    set n [expr {[dict get $t ndev ylo] + 0.30}]
    set p [expr {[dict get $t pdev yhi] - 0.30}]
    set pc [dict get $t pc_y]
    # nx, px: one li1 space past the li1 of a `reach contact` supply contact (a wire there
    # crosses that column's rail strap).
    set sc [expr {[rule diff_licon1] + [rule licon] + [rule li_licon1] + [rule li_s] + [rule li_w]/2.0}]
    switch -- $lv {
        nx { set y [expr {[dict get $t ndev ylo] + $sc}] }
        px { set y [expr {[dict get $t pdev yhi] - $sc}] }
        n  { set y $n }
        l  { set y [expr {($n + $pc)/2.0}] }
        pc { set y $pc }
        pp { return [pp_y $t] }
        t1 - t2 - t3 - t4 - t5 {
            # five evenly spaced tracks from n to p (met2 lines, 0.4 um apart or more)
            set y [expr {$n + ([string index $lv 1] - 1)*($p - $n)/4.0}]
        }
        u  { set y [expr {($pc + $p)/2.0}] }
        p  { set y $p }
        default { error "drawshift: internal: level $lv" }
    }
    # On the 5 nm grid, so that an mcon centred there keeps its 0.17 um.
    expr {round($y/0.005)*0.005}
}

# The height of a pp poly contact (a split gate's p side): as high as a minimum-width PMOS lets
# it, its licon one psdm clearance (licon.9) below the psdm that encloses that PMOS's diffusion
# (psd.5a); on the 5 nm grid, rounded down.
proc ds::pp_y {t} {
    set y [expr {[dict get $t pdev yhi] - [rule pfet_wmin] - [rule sdm_diff] - [rule psdm_licon] - [rule licon]/2.0}]
    expr {floor($y/0.005 + 1e-6)*0.005}
}

# How far a diffusion runs past the centre of its end column: past a contact by licon.5a,
# past a gate by poly.7.
proc ds::diff_ext {col} {
    expr {[dict get $col kind] eq "sd" ? [rule licon]/2.0 + [rule diff_licon] : [gate_l $col]/2.0 + [rule diff_poly]}
}

# Each draw_* proc takes the context k (below, plus what the earlier steps drew) and returns a
# dict: shapes to append, and named values for later steps.
proc ds::cell_geometry {c t} {
    set k [geometry_context $c $t]
    set k [drawn $k [draw_wells $k]]          ;# main_nwell
    set k [drawn $k [draw_diffusion $k]]      ;# contacts
    set k [drawn $k [draw_contact_straps $k]]
    set k [drawn $k [draw_gates $k]]          ;# gx pcx
    set k [drawn $k [draw_devices $k]]        ;# devices
    set k [drawn $k [draw_polycontacts $k]]   ;# pcpad
    set k [drawn $k [draw_resistors $k]]      ;# respad
    set k [drawn $k [draw_straps $k]]         ;# straps
    set k [drawn $k [draw_taps $k]]
    set k [drawn $k [draw_island_taps $k]]
    set k [drawn $k [draw_wires $k]]
    set k [drawn $k [draw_rails $k]]
    set k [drawn $k [draw_pins $k]]           ;# pins
    set k [drawn $k [draw_implants $k]]       ;# implants
    dict with k {}
    dict create width $W height $H shapes $shapes pins $pins implants $implants straps $straps wires $wires
}

# Append a step's shapes to the context and record its named values.
proc ds::drawn {k r} {
    dict for {key v} $r {
        if {$key eq "shapes"} { dict lappend k shapes {*}$v } else { dict set k $key $v }
    }
    return $k
}

# What every step reads: c t what H W cp lc hl cols reach rli mh sig_lo sig_hi island, and shapes.
proc ds::geometry_context {c t} {
    set H [dict get $t height]
    set lc [rule licon]
    set rli [expr {[dict get $t rail li_w]/2.0}]
    # Signal contacts keep their li1 (with its licon end-enclosure) one li1 space from the rail's li1.
    set sig_lo [expr {$rli + [rule li_s] + [rule li_licon1]}]
    set what "cell [dict get $c name]"
    set W [expr {[dict get $c sites] * [dict get $t site width]}]
    lassign [slot_grid $c $t $W] cp x0
    dict create c $c t $t what $what H $H W $W \
        cp $cp x0 $x0 lc $lc hl [expr {$lc/2.0}] \
        cols [expr {[dict exists $c columns] ? [dict get $c columns] : {}}] \
        reach [dict get $t rail_reach] rli $rli mh [expr {[dict get $t rail met1_w]/2.0}] \
        sig_lo $sig_lo sig_hi [expr {$H - $sig_lo}] island [island_geometry $c $t $what] shapes {}
}

# Slot s is at x0 + s*cp: {cp x0}. By default cp is half a site and x0 0 (odd slots on the li1
# x-tracks). A cell with `pitch min` packs its columns at the rules' minimum contact-to-gate
# pitch (licon/2 + licon.11 + poly/2), centred in the cell; its pins then reach over to the
# nearest li1 tracks (li_pin).
proc ds::slot_grid {c t W} {
    if {![dict exists $c pitch]} { return [list [dict get $t slot_pitch] 0] }
    set cp [expr {[rule licon]/2.0 + [rule licon_gate] + [rule poly_w]/2.0}]
    list $cp [expr {round(($W - 2*[dict get $c sites]*$cp)/2.0/0.005)*0.005}]
}
proc ds::slot_x {k s} { expr {[dict get $k x0] + $s*[dict get $k cp]} }

# nwell over the p row, past the cell edges so that neighbours merge; pwell under the n row.
proc ds::draw_wells {k} {
    dict with k {}
    set oh [dict get $t nwell overhang]
    set segs [nwell_segments $k]
    set S {}
    if {[dict size $island] && [dict get $island strip] ne ""} { lappend S [rect nwell [expr {-$oh}] [dict get $island strip] [expr {$W+$oh}] [expr {$H+$oh}]] }
    set main_nwell {}
    foreach sg $segs {
        set r [rect nwell [lindex $sg 0] [dict get $t nwell ylo] [lindex $sg 1] [expr {$H+$oh}]]
        lappend S $r; lappend main_nwell $r
    }
    lappend S [rect pwell 0 0 $W [dict get $t ndev yhi]]
    if {[dict size $island]} { lappend S [rect nwell {*}[dict get $island box]] }
    dict create shapes $S main_nwell $main_nwell
}

# An island (a PMOS well on another supply, in the n row) cuts the main nwell one
# nwell space (nwell.2a) away on each side; the main nwell is then drawn in segments {x0 x1}.
proc ds::nwell_segments {k} {
    dict with k {}
    set oh [dict get $t nwell overhang]
    if {![dict size $island]} { return [list [list [expr {-$oh}] [expr {$W+$oh}]]] }
    lassign [dict get $island box] ix0 iy0 ix1 iy1
    set segs {}
    set left [expr {$ix0 - [rule nwell_s]}]; set right [expr {$ix1 + [rule nwell_s]}]
    # A left piece too narrow for a device only brings the neighbour's well closer: leave it out.
    if {$left + $oh >= [rule nwell_s]} { lappend segs [list [expr {-$oh}] $left] }
    if {$right < $W + $oh - 1e-9} { lappend segs [list $right [expr {$W+$oh}]] }
    if {![llength $segs]} { fail $what "islands" "no room left for the main nwell" }
    return $segs
}

# Diffusion of each group and its contacts; contacts: {"x net" {{li1_lo li1_hi} ..}}.
proc ds::draw_diffusion {k} {
    dict set k blockers [li_blockers $k]
    dict with k {}
    set S {}; set contacts {}; set channels {}
    foreach side {n p} {
        foreach g [diff_groups $cols $side $cp] {
            lassign [diff_span $k $side $g] dtype dlo dhi edge
            lappend S [rect $dtype {*}[lindex $edge 0] $dlo {*}[lindex $edge 1] $dhi]
            foreach kind {first last} col [list [lindex $g 0] [lindex $g end]] {
                if {[dict get $col kind] eq "node"} { fail $what "columns(slot [dict get $col slot])" "a node column at the $kind end of a diffusion" }
            }
            foreach col $g {
                if {[dict get $col kind] eq "node"} continue
                if {[dict get $col kind] ne "sd"} {
                    set x [slot_x $k [dict get $col slot]]; set hlg [expr {[gate_l $col]/2.0}]
                    lappend channels [list $col $side [expr {$dtype eq "pdiff" ? "pfet" : "nfet"}] [expr {$x-$hlg}] $dlo [expr {$x+$hlg}] $dhi]
                    continue
                }
                lassign [diff_contact $k $side $col $dtype $dlo $dhi] r key span
                lappend S $r
                dict lappend contacts $key $span
            }
        }
    }
    dict create shapes $S contacts $contacts channels $channels blockers $blockers
}

# A group's diffusion: {type ylo yhi {{x0} {x1}}}. n diffusion grows up from ndev.ylo (or the
# island's device bottom), p diffusion down from pdev.yhi.
proc ds::diff_span {k side g} {
    dict with k {}
    set wd [group_width $what $side $g]
    set dtype [group_type $k $side $g $wd]
    set dev [dict get $t ${side}dev]
    if {$dtype eq "pdiff" && $side eq "n"} { set dlo [dict get $island ylo]; set dhi [expr {$dlo + $wd}] } \
    elseif {$side eq "n"} { set dlo [dict get $dev ylo]; set dhi [expr {$dlo + $wd}] } \
    else              { set dhi [dict get $dev yhi]; set dlo [expr {$dhi - $wd}] }
    set edge {}
    foreach col [list [lindex $g 0] [lindex $g end]] sgn {-1 1} {
        lappend edge [expr {[slot_x $k [dict get $col slot]] + $sgn*[diff_ext $col]}]
    }
    set dk [dict get $t keepout diff]
    if {[lindex $edge 0] < $dk - 1e-9 || [lindex $edge 1] > $W - $dk + 1e-9} {
        fail $what "columns(slot [dict get [lindex $g 0] slot])" \
            "$side diffusion [format {%.3f..%.3f} {*}$edge] comes closer than [format %.3f $dk] um to the cell edge"
    }
    list $dtype $dlo $dhi $edge
}

# The one gate width of a diffusion group.
proc ds::group_width {what side g} {
    set wkey [expr {$side eq "n" ? "wn" : "wp"}]
    set ws {}
    foreach col $g { if {[dict get $col kind] eq "gate"} { lappend ws [dict get $col $wkey] } }
    if {[llength [lsort -unique -real $ws]] > 1} {
        fail $what "columns" "$side-side gates [join $ws {, }] um share one diffusion: give them one width or a break"
    }
    if {![llength $ws]} { fail $what "columns" "$side diffusion at slot [dict get [lindex $g 0] slot] has no gate" }
    lindex $ws 0
}

# n-row groups inside the island are PMOS in the island's well.
proc ds::group_type {k side g wd} {
    dict with k {}
    if {$side ne "n" || ![dict size $island]} { return ${side}diff }
    set ins [lsort -unique [lmap col $g {in_island $island [dict get $col slot]}]]
    if {$ins eq "0"} { return ndiff }
    if {$ins ne "1"} { fail $what "islands" "a diffusion crosses the island's edge at slot [dict get [lindex $g 0] slot]" }
    if {$wd < [rule pfet_wmin] - 1e-9} { fail $what "columns(slot [dict get [lindex $g 0] slot]).wn" "island PMOS width $wd um below [rule pfet_wmin] um" }
    return pdiff
}

# One diffusion contact: {rect "x net" {li1_lo li1_hi}}.
proc ds::diff_contact {k side col dtype dlo dhi} {
    dict with k {}
    set net [dict get $col $side]
    set x [slot_x $k [dict get $col slot]]
    set clo [expr {$dlo + [rule diff_licon1]}]; set chi [expr {$dhi - [rule diff_licon1]}]
    # Only the side's own rail net (VGND below, VPWR above) runs to a rail.
    set supply [expr {$net eq ($side eq "n" ? "VGND" : "VPWR")}]
    # reach rail: the contact ends rail_reach from the row's outer edge; reach contact: it is one
    # licon at that edge. Either leaves the middle of the column free (for a pin or a wire).
    set r [expr {[dict exists $col reach] ? [dict get $col reach] : "full"}]
    set rr [dict get {rail 1 contact 1 full 0} $r]
    if {$rr} {
        set len [expr {$r eq "rail" ? $reach : [rule diff_licon1] + $lc}]
        if {$side eq "n"} { set chi [expr {min($chi, $dlo + $len)}] } else { set clo [expr {max($clo, $dhi - $len)}] }
    }
    if {!$supply} { set clo [expr {max($clo, $sig_lo)}]; set chi [expr {min($chi, $sig_hi)}] }
    lassign [clear_of_blockers $k $x $net $side $clo $chi] clo chi
    if {$chi - $clo < $lc - 1e-9} {
        fail $what "columns(slot [dict get $col slot]).$side" "no room for a contact on $net (device too narrow)"
    }
    set llo [expr {$clo - [rule li_licon1]}]; set lhi [expr {$chi + [rule li_licon1]}]
    if {$supply} { if {$side eq "n"} { set llo 0 } else { set lhi $H } }
    set split [expr {[dict exists $col strap] && [dict get $col strap] eq "split"}]
    list [rect ${dtype}c [expr {$x-$hl}] $clo [expr {$x+$hl}] $chi] "$x $net $split" [list $llo $lhi]
}

# The blockers {NET x1 y1 x2 y2} of other nets (same 0) or of NET (same 1) whose x range comes
# closer than GAP to a column's li1 at x.
proc ds::blockers_near {k x net same gap} {
    dict with k {}
    lmap b $blockers {
        lassign $b bn x1 - x2 -
        if {($bn eq $net) != $same || $x2 <= $x - $hl - $gap + 1e-9 || $x1 >= $x + $hl + $gap - 1e-9} continue
        set b
    }
}

proc ds::strap_blocked {k x net spans} {
    set lo [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 1}]]
    set hi [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 0}]]
    foreach b [blockers_near $k $x $net 0 [rule li_s]] {
        lassign $b - - y1 - y2
        if {$y2 > $lo && $y1 < $hi} { return 1 }
    }
    return 0
}

# The li1 drawn across the middle of the row by poly-contact pads, straps and pin bars, known
# before any contact is drawn (wires are not: their net only documents the intent): {{NET x1 y1 x2 y2} ..}. Contacts of other nets
# keep their li1 one li1 space away from them (clear_of_blockers), so that an input's pad or pin
# may sit beside a contact column of another net.
proc ds::li_blockers {k} {
    dict with k {}
    set pe1 [expr {$hl + [rule poly_licon1]}]; set pcy [dict get $t pc_y]
    set B {}; set pcpad {}
    lassign [polycontact_x $k] pcx pcpadx pclevel
    dict for {g x} $pcx {
        set pcy [pc_level_y $t $pclevel $g]
        # As draw_polycontacts draws the pad: li.5 above and below the licon, or (pad x) beside it.
        if {[dict get $pcpadx $g]} {
            set r [list [expr {$x-$hl-[rule li_licon1]}] [expr {$pcy-$hl}] [expr {$x+$hl+[rule li_licon1]}] [expr {$pcy+$hl}]]
        } else {
            set r [list [expr {$x-$hl}] [expr {$pcy-$pe1}] [expr {$x+$hl}] [expr {$pcy+$pe1}]]
        }
        lappend B [list [base_net $g] {*}$r]; dict set pcpad $g [list locali {*}$r]
    }
    if {[dict exists $c straps]} {
        foreach {n st} [dict get $c straps] {
            set xs [lmap s [dict get $st slots] {slot_x $k $s}]
            set sy [dict get $t pc_y]
            lappend B [list $n [expr {[tcl::mathfunc::min {*}$xs] - $hl}] [expr {$sy - $pe1}] [expr {[tcl::mathfunc::max {*}$xs] + $hl}] [expr {$sy + $pe1}]]
        }
    }
    if {[dict exists $c pinshapes]} {
        dict set k pcpad $pcpad
        foreach {p sh} [dict get $c pinshapes] {
            if {[dict get $sh span] ne "pinbar"} continue
            lappend B [list $p {*}[lrange [lindex [li_pin $k $p $sh] 0] 1 end]]
        }
    }
    return $B
}

# A contact's licon span {clo chi} on its side, shortened so that its li1 (licon + li.5 each
# end) keeps one li1 space from every blocker of another net that comes within one li1 space
# in x: an n contact stays below such a blocker, a p contact above it.
proc ds::clear_of_blockers {k x net side clo chi} {
    set ls [rule li_s]; set e [rule li_licon1]
    foreach b [blockers_near $k $x $net 0 $ls] {
        lassign $b - - y1 - y2
        if {$side eq "n" && $y1 > $clo} { set chi [expr {min($chi, $y1 - $ls - $e)}] }
        if {$side eq "p" && $y2 < $chi} { set clo [expr {max($clo, $y2 + $ls + $e)}] }
    }
    list $clo $chi
}

# One li1 strap per column and net: joins that net's n and p contacts (and the rail for supplies);
# a column with `strap split` keeps its n and p straps apart (wires join them around the middle).
proc ds::draw_contact_straps {k} {
    dict with k {}
    set S {}
    dict for {key spans} $contacts {
        lassign $key x net split
        if {$split} {
            foreach sp $spans { lappend S [rect locali [expr {$x-$hl}] {*}[lindex $sp 0] [expr {$x+$hl}] {*}[lindex $sp 1]] }
            continue
        }
        # A column's n and p contacts of one net are not joined where another net's li1 (an
        # input's pad or pin beside it) lies between them: a wire joins them instead (LVS proves it).
        if {[llength $spans] == 2 && [strap_blocked $k $x $net $spans]} {
            foreach sp $spans { lappend S [rect locali [expr {$x-$hl}] [lindex $sp 0] [expr {$x+$hl}] [lindex $sp 1]] }
            continue
        }
        set lo [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]]
        set hi [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]]
        # A strap that ends less than one li1 space short of li1 of its own net (a pin bar over
        # the row's middle, whose height differs per template) is run onto it.
        foreach b [blockers_near $k $x $net 1 0] {
            lassign $b - - y1 - y2
            if {$y1 > $hi && $y1 - $hi < [rule li_s]} { set hi $y1 }
            if {$y2 < $lo && $lo - $y2 < [rule li_s]} { set lo $y2 }
        }
        lappend S [rect locali [expr {$x-$hl}] $lo [expr {$x+$hl}] $hi]
    }
    dict create shapes $S
}

# Poly gates, from endcap to endcap of their devices (or to pc_y on a side without one);
# gx: {NET {x ..}}, pcx: {NET x} of the poly contacts.
proc ds::draw_gates {k} {
    dict with k {}
    set pcy [dict get $t pc_y]
    set S {}; set gx {}
    lassign [polycontact_x $k] pcx pcpadx pclevel
    foreach col $cols {
        if {[dict get $col kind] ne "gate"} continue
        set x [slot_x $k [dict get $col slot]]
        set nylo [expr {[in_island $island [dict get $col slot]] ? [dict get $island ylo] : [dict get $t ndev ylo]}]
        set x0 [expr {$x - [gate_l $col]/2.0}]; set x1 [expr {$x + [gate_l $col]/2.0}]
        set top [expr {[dict get $t pdev yhi] + [rule poly_endcap]}]; set bot [expr {$nylo - [rule poly_endcap]}]
        if {![dict exists $col net]} {
            # A split gate: the n side's poly up to its contact's bar at pc_y, the p side's
            # down to its bar at pp_y, one poly space between the bars (poly.2).
            set ppy [pp_y $t]; set pe1 [expr {$hl + [rule poly_licon1]}]
            if {($ppy - $pe1) - ($pcy + $pe1) < [rule poly_s] - 1e-9} {
                fail $what "columns(slot [dict get $col slot])" "no room for a split gate: the pc and pp contacts' poly [format %.3f [expr {($ppy - $pe1) - ($pcy + $pe1)}]] um apart (poly.2 [rule poly_s])"
            }
            lappend S [rect poly $x0 $bot $x1 [expr {$pcy + [rule poly_w]/2.0}]]
            lappend S [rect poly $x0 [expr {$ppy - [rule poly_w]/2.0}] $x1 $top]
            dict lappend gx [dict get $col netn] $x; dict lappend gx [dict get $col netp] $x
            continue
        }
        set g [dict get $col net]
        set gy [expr {[dict get $pclevel $g] eq "pp" ? [pp_y $t] : $pcy}]
        if {[dict get $col wp] <= 0 && $gy != $pcy} { fail $what "polycontacts.$g.level" "an n-only gate takes its contact at pc" }
        set lo [expr {[dict get $col wn] > 0 ? $bot : $gy - [rule poly_w]/2.0}]
        set hi [expr {[dict get $col wp] > 0 ? $top : $gy + [rule poly_w]/2.0}]
        lappend S [rect poly $x0 $lo $x1 $hi]
        dict lappend gx $g $x
    }
    dict create shapes $S gx $gx pcx $pcx pcpadx $pcpadx pclevel $pclevel
}

# Each gate's threshold flavour: the column's (vtp, vtn), else the cell's (vt p, vt n), else the
# template's default for the device type (an island's n-side devices are pfets).
proc ds::flavour {k col side type} {
    dict with k {}
    if {[dict exists $col vt$side]} { return [dict get $col vt$side] }
    if {[dict exists $c vt $side]} { return [dict get $c vt $side] }
    dict get $t vt $type default
}

# Every gate painted as its flavour's Magic device type (Magic grows hvtp or lvtn around it and
# extracts the kit's device); devices: {{type flavour x0 y0 x1 y1} ..}. Gates of different
# flavours keep the implants' spacing (hvtp.4, lvtn.3a, lvtn.9, gate to gate as Magic checks them).
proc ds::draw_devices {k} {
    dict with k {}
    set S {}; set devices {}
    foreach ch $channels {
        lassign $ch col side type x0 y0 x1 y1
        set f [flavour $k $col $side $type]
        set field "columns(slot [dict get $col slot]).vt$side"
        if {![dict exists $::ds::devices $type $f]} { fail $what $field "there is no $type of flavour $f in sky130A" }
        if {$type eq "pfet" && $f eq "lvt" && [gate_l $col] < [rule pfet_lvt_l] - 1e-9} {
            fail $what "columns(slot [dict get $col slot]).l" "an lvt pfet needs a gate length of [rule pfet_lvt_l] um or more (poly.1b), got [gate_l $col]"
        }
        foreach d $devices {
            lassign $d dtype df dx0 dy0 dx1 dy1
            set need [vt_space $type $f $dtype $df]
            if {$need <= 0} continue
            set gx [expr {max(0, max($dx0 - $x1, $x0 - $dx1))}]; set gy [expr {max(0, max($dy0 - $y1, $y0 - $dy1))}]
            # lvtn.3b: an lvt gate and another gate side by side on a diffusion (S/D direction).
            if {$gy == 0 && ("lvt" in [list $f $df]) && $need < [rule vt_sd_space]} { set need [rule vt_sd_space] }
            if {hypot($gx, $gy) < $need - 1e-9} {
                fail $what $field "a $f $type [format %.3f [expr {hypot($gx,$gy)}]] um from a $df $dtype: keep [format %.2f $need] um (or one flavour)"
            }
        }
        lappend devices [list $type $f $x0 $y0 $x1 $y1]
        if {$f ne "standard"} { lappend S [rect [device $type $f magic] $x0 $y0 $x1 $y1] }
    }
    dict create shapes $S devices $devices
}

# The gate-to-gate space two devices need for their threshold implants (0: none).
proc ds::vt_space {t1 f1 t2 f2} {
    if {$f1 eq $f2} { return 0 }
    if {[lsort [list $f1 $f2]] eq {hvt lvt}} { return [rule vt_lvt_hvt] }
    if {"lvt" in [list $f1 $f2]} { return [rule vt_space] }
    # hvt against standard: only between pfets (hvtp.4).
    expr {$t1 eq "pfet" && $t2 eq "pfet" ? [rule vt_space] : 0}
}

# A poly contact keeps its poly pad half a poly space from the cell edge. Its npc needs no
# keepout: a cell with poly contacts carries the full-width npc band (draw_implants), which
# merges with its neighbours'.
proc ds::polycontact_x {k} {
    dict with k {}
    set pkeep [expr {[dict get $t keepout poly] + $hl + [rule poly_licon]}]
    set pcx {}; set pcpadx {}; set pclevel {}
    if {[dict exists $c polycontacts]} {
        foreach {g pc} [dict get $c polycontacts] {
            set x [slot_x $k [dict get $pc slot]]
            dict set pcx $g [expr {min(max($x, $pkeep), $W - $pkeep)}]
            dict set pcpadx $g [expr {[dict exists $pc pad] && [dict get $pc pad] eq "x"}]
            dict set pclevel $g [expr {[dict exists $pc level] ? [dict get $pc level] : "pc"}]
        }
    }
    list $pcx $pcpadx $pclevel
}

# The y of NET's poly contact (pc_y, or pp_y for level pp).
proc ds::pc_level_y {t pclevel g} {
    expr {[dict get $pclevel $g] eq "pp" ? [pp_y $t] : [dict get $t pc_y]}
}

# Poly contacts at pc_y, each joined to its gates by a poly jog; pcpad: {NET li1_rect}.
proc ds::draw_polycontacts {k} {
    dict with k {}
    set pcy [dict get $t pc_y]
    set ph [expr {[rule poly_w]/2.0}]
    set pe [expr {$hl + [rule poly_licon]}]; set pe1 [expr {$hl + [rule poly_licon1]}]
    set S {}; set pcpad {}
    dict for {g x} $pcx {
        set pcy [pc_level_y $t $pclevel $g]
        set xs [concat [dict get $gx $g] $x]
        # The jog from the gates to the contact is as tall as the contact's pad: no poly notch.
        lappend S [rect poly [expr {[tcl::mathfunc::min {*}$xs] - $ph}] [expr {$pcy - $pe1}] [expr {[tcl::mathfunc::max {*}$xs] + $ph}] [expr {$pcy + $pe1}]]
        lappend S [rect poly [expr {$x-$pe}] [expr {$pcy-$pe1}] [expr {$x+$pe}] [expr {$pcy+$pe1}]]
        lappend S [rect polycont [expr {$x-$hl}] [expr {$pcy-$hl}] [expr {$x+$hl}] [expr {$pcy+$hl}]]
        # The pad's li1 encloses the licon by li.5 above and below, or (pad x) left and right.
        if {[dict get $pcpadx $g]} {
            set li [rect locali [expr {$x-$hl-[rule li_licon1]}] [expr {$pcy-$hl}] [expr {$x+$hl+[rule li_licon1]}] [expr {$pcy+$hl}]]
        } else {
            set li [rect locali [expr {$x-$hl}] [expr {$pcy-$pe1}] [expr {$x+$hl}] [expr {$pcy+$pe1}]]
        }
        lappend S $li
        dict set pcpad $g $li
    }
    dict create shapes $S pcpad $pcpad
}

# Resistors; respad: {NET li1_rect of its inner contact}.
proc ds::draw_resistors {k} {
    dict with k {}
    set S {}; set respad {}
    if {[dict exists $c resistors]} {
        foreach {r rs} [dict get $c resistors] {
            set shapes [draw_resistor $k $rs]
            lappend S {*}$shapes
            dict set respad [dict get $rs net] [lindex $shapes end]
        }
    }
    dict create shapes $S respad $respad
}

# A vertical poly strip in one half of the row. The outer contact sits at the device row's
# outer edge and its li1 runs to the half's rail; the inner contact is one li1 space (plus both
# li.5 ends) or the resistor body (plus its licon clearance) further in. The body between them
# is drawn as rmp (poly under the POLYSHORT marker: res_generic_po). The inner pad comes last.
proc ds::draw_resistor {k rs} {
    dict with k {}
    set pw [expr {$lc + 2*[rule poly_licon1]}]
    set x [slot_x $k [dict get $rs slot]]
    set l [dict get $rs l]
    set gap [expr {max([rule li_s] + 2*[rule li_licon1], $l + 2*[rule rmp_licon])}]
    # Offsets inward from the device row's outer edge (n: up from ndev.ylo, p: down from pdev.yhi).
    if {[dict get $rs half] eq "n"} { set e [dict get $t ndev ylo]; set d 1; set rail 0 } \
    else { set e [dict get $t pdev yhi]; set d -1; set rail $H }
    set o1 $lc; set i0 [expr {$o1 + $gap}]; set i1 [expr {$i0 + $lc}]
    set b0 [expr {($o1 + $i0 - $l)/2.0}]
    set yr [list apply {{e d a b} {list [expr {min($e+$d*$a, $e+$d*$b)}] [expr {max($e+$d*$a, $e+$d*$b)}]}} $e $d]
    set xl [expr {$x - $pw/2.0}]; set xr [expr {$x + $pw/2.0}]
    set pl1 [rule poly_licon1]; set ll1 [rule li_licon1]
    set S {}
    lassign [{*}$yr -$pl1 [expr {$i1 + $pl1}]] y0 y1; lappend S [rect poly $xl $y0 $xr $y1]
    lassign [{*}$yr $b0 [expr {$b0 + $l}]] y0 y1;    lappend S [rect rmp $xl $y0 $xr $y1]
    foreach {a b} [list 0 $o1 $i0 $i1] {
        lassign [{*}$yr $a $b] y0 y1; lappend S [rect polycont [expr {$x-$hl}] $y0 [expr {$x+$hl}] $y1]
    }
    # outer contact's li1 runs to the rail
    lassign [{*}$yr [expr {$o1 + $ll1}] [expr {($rail - $e)*$d}]] y0 y1
    lappend S [rect locali [expr {$x-$hl}] $y0 [expr {$x+$hl}] $y1]
    lassign [{*}$yr [expr {$i0 - $ll1}] [expr {$i1 + $ll1}]] y0 y1
    lappend S [rect locali [expr {$x-$hl}] $y0 [expr {$x+$hl}] $y1]
}

# Horizontal li1 at pc_y, as tall as a poly contact's pad, joining a net's columns;
# straps: {NET li1_rect}.
proc ds::draw_straps {k} {
    dict with k {}
    set S {}; set straps {}
    if {[dict exists $c straps]} {
        set pcy [dict get $t pc_y]
        set pe1 [expr {$hl + [rule poly_licon1]}]
        foreach {n st} [dict get $c straps] {
            set xs [lmap s [dict get $st slots] {slot_x $k $s}]
            set r [rect locali [expr {[tcl::mathfunc::min {*}$xs] - $hl}] [expr {$pcy - $pe1}] \
                               [expr {[tcl::mathfunc::max {*}$xs] + $hl}] [expr {$pcy + $pe1}]]
            lappend S $r
            dict set straps $n $r
        }
    }
    dict create shapes $S straps $straps
}

# Tap cells: a ptap at the VGND side and an ntap at the VPWR side, strapped to the rails.
# A tap stands inside its implant, which leaves the kit's implant strip along the rail (tap_edge).
proc ds::draw_taps {k} {
    dict with k {}
    if {![dict exists $c taps]} { return {} }
    set th [tap_height]
    set y0 [tap_edge]; set y1 [expr {$H - $y0}]
    set S {}
    foreach s [dict get $c taps] {
        set x [slot_x $k $s]
        lappend S [rect psubdiff [expr {$x-$hl}] $y0 [expr {$x+$hl}] [expr {$y0+$th}]]
        lappend S [rect psubdiffcont [expr {$x-$hl}] [expr {$y0+[rule tap_licon1]}] [expr {$x+$hl}] [expr {$y0+$th-[rule tap_licon1]}]]
        lappend S [rect locali [expr {$x-$hl}] 0 [expr {$x+$hl}] [expr {$y0+$th-[rule tap_licon1]+[rule li_licon1]}]]
        lappend S [rect nsubdiff [expr {$x-$hl}] [expr {$y1-$th}] [expr {$x+$hl}] $y1]
        lappend S [rect nsubdiffcont [expr {$x-$hl}] [expr {$y1-$th+[rule tap_licon1]}] [expr {$x+$hl}] [expr {$y1-[rule tap_licon1]}]]
        lappend S [rect locali [expr {$x-$hl}] [expr {$y1-$th+[rule tap_licon1]-[rule li_licon1]}] [expr {$x+$hl}] $H]
    }
    dict create shapes $S
}

# wires: {{NET LAYER {shape ..}} ..}, for the fault harness to cut one.
proc ds::draw_wires {k} {
    dict with k {}
    set S {}; set W {}
    if {[dict exists $c wires]} {
        foreach w [dict get $c wires] {
            set ws [draw_wire $k $w]
            lappend S {*}$ws
            lappend W [list [dict get $w net] [dict get $w layer] $ws]
        }
    }
    dict create shapes $S wires $W
}

# li1 or met1 paths between named levels; a point marked v gets an mcon.
proc ds::draw_wire {k w} {
    dict with k {}
    set pts [lmap pt [dict get $w path] {list [slot_x $k [lindex $pt 0]] [level_y $t [lindex $pt 1]] [lindex $pt 2]}]
    switch -- [dict get $w layer] {
        li   { set type locali; set hw $hl; set ext $hl }
        met1 { set type metal1; set hw [expr {$hl + [rule met1_mcon]}]; set ext [expr {$hl + [rule met1_mcon1]}] }
        met2 { set type metal2; set hw [expr {[rule met2_w]/2.0}]; set ext $hw }
    }
    set S {}
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a ax ay; lassign $b bx by
        lappend S [rect $type [expr {min($ax,$bx) - $ext}] [expr {min($ay,$by) - ($ay == $by ? $hw : $ext)}] \
                              [expr {max($ax,$bx) + $ext}] [expr {max($ay,$by) + ($ay == $by ? $hw : $ext)}]]
    }
    foreach pt $pts {
        lassign $pt x y v
        if {$type eq "metal2" && $v eq "v"} {
            # a via1 with met1 and met2 pads, 0.085 past the cut left and right and 0.055 above
            # and below (no mcon under it: Magic would stack them)
            set vp [expr {[rule via1_pad]/2.0}]; set vh [expr {[rule via1]/2.0}]
            lappend S [rect metal1 [expr {$x-$vp}] [expr {$y-$vh}] [expr {$x+$vp}] [expr {$y+$vh}]]
            lappend S [rect metal2 [expr {$x-$vp}] [expr {$y-$vh}] [expr {$x+$vp}] [expr {$y+$vh}]]
            lappend S [rect via1 [expr {$x-$vh}] [expr {$y-$vh}] [expr {$x+$vh}] [expr {$y+$vh}]]
        } elseif {$v eq "v"} { lappend S [mcon $x $y $hl] }
    }
    return $S
}

proc ds::mcon {x y hl} {
    rect viali [expr {$x-$hl}] [expr {$y-$hl}] [expr {$x+$hl}] [expr {$y+$hl}]
}

# li1 and met1 centred on the cell's bottom and top edges, mcon on the li1 x-tracks.
# A cell with no contact (fill) has no li1 rail: the li1 rail only joins contacts to met1.
proc ds::draw_rails {k} {
    dict with k {}
    set has_li [expr {[llength $cols] || [dict exists $c taps] || [dict exists $c resistors]}]
    set S {}
    foreach y [list 0 $H] {
        lappend S [rect metal1 0 [expr {$y-$mh}] $W [expr {$y+$mh}]]
        if {!$has_li} continue
        lappend S [rect locali 0 [expr {$y-$rli}] $W [expr {$y+$rli}]]
        for {set x [dict get $t rail mcon_offset]} {$x + $hl <= $W + 1e-9} {set x [expr {$x + [dict get $t rail mcon_pitch]}]} {
            lappend S [mcon $x $y $hl]
        }
    }
    dict create shapes $S
}

# pins: {{name layer x1 y1 x2 y2 index dir use} ..}, in the order of the description.
proc ds::draw_pins {k} {
    dict with k {}
    set S {}; set P {}; set idx 0
    foreach {p a} [dict get $c pins] {
        set tail [list [incr idx] [dict get $a dir] [dict get $a use]]
        if {$p in {VPWR VGND VPB VNB}} { lappend P [list $p {*}[body_pin $k $p] {*}$tail]; continue }
        if {![dict exists $c pinshapes $p]} { fail $what "pinshapes.$p" "pin has no shape" }
        set sh [dict get $c pinshapes $p]
        set shapes [expr {[dict get $sh span] eq "met1" ? [met1_pin $k $sh] : [li_pin $k $p $sh]}]
        lappend S {*}$shapes
        lappend P [list $p {*}[lindex $shapes 0] {*}$tail]
    }
    dict create shapes $S pins $P
}

# The rails' met1 and the wells: {layer x1 y1 x2 y2}.
proc ds::body_pin {k p} {
    dict with k {}
    switch -- $p {
        VPWR { list metal1 0 [expr {$H-$mh}] $W [expr {$H+$mh}] }
        VGND { list metal1 0 [expr {-$mh}] $W $mh }
        VPB  {
            lassign [lindex $main_nwell end] - mx0 - mx1 -
            list nwell [expr {max($mx0,0)}] [dict get $t nwell ylo] [expr {min($mx1,$W)}] $H
        }
        VNB  { list pwell 0 0 $W [dict get $t ndev yhi] }
    }
}

# A met1 pin at a level, with an mcon onto the li1 below at each of its slots (pin rect first).
proc ds::met1_pin {k sh} {
    dict with k {}
    set xs [lmap s [dict get $sh slots] {slot_x $k $s}]
    set y [level_y $t [dict get $sh level]]
    set hw [expr {$hl + [rule met1_mcon]}]; set ext [expr {$hl + [rule met1_mcon1]}]
    set S [list [rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - $ext}] [expr {$y-$hw}] [expr {[tcl::mathfunc::max {*}$xs] + $ext}] [expr {$y+$hw}]]]
    foreach x $xs { lappend S [mcon $x $y $hl] }
    return $S
}

# An li1 pin over its slots, widened onto its poly contact's pad, inside the li keepout.
proc ds::li_pin {k p sh} {
    dict with k {}
    set xs [lmap s [dict get $sh slots] {slot_x $k $s}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $hl}]; set x2 [expr {[tcl::mathfunc::max {*}$xs] + $hl}]
    if {$x0 != 0} {
        # Columns off the track grid (pitch min): the pin reaches over the nearest li1 x-track.
        lassign [dict get $t tracks li1 x] tp to
        foreach x $xs {
            set xt [expr {$to + round(($x - $to)/$tp)*$tp}]
            set x1 [expr {min($x1, $xt - $hl)}]; set x2 [expr {max($x2, $xt + $hl)}]
        }
    }
    lassign [li_pin_y $k $p [dict get $sh span]] y1 y2
    if {[dict exists $pcpad $p]} {
        lassign [dict get $pcpad $p] - px1 py1 px2 py2
        set x1 [expr {min($x1,$px1)}]; set x2 [expr {max($x2,$px2)}]
        set y1 [expr {min($y1,$py1)}]; set y2 [expr {max($y2,$py2)}]
    }
    set lk [dict get $t keepout li]
    list [rect locali [expr {max($x1, $lk)}] $y1 [expr {min($x2, $W - $lk)}] $y2]
}

# pinbar: between the rail-side supply contacts; device: between the two rails' li1; inner:
# between li1 wires at the levels nx and px (a loop round the pin); pside: from one li1 space
# above a poly contact's licon (pad x) to the VPWR rail's li1 (the p side of a split strap);
# res: from the pin's resistor contact pad towards the row's middle, stopping half an li1
# space short of it (the other half's pin stops as far on its side).
proc ds::li_pin_y {k p span} {
    dict with k {}
    switch -- $span {
        pinbar {
            list [expr {[dict get $t ndev ylo] + $reach + [rule li_licon1] + [rule li_s]}] \
                 [expr {[dict get $t pdev yhi] - $reach - [rule li_licon1] - [rule li_s]}]
        }
        device { list [expr {$rli + [rule li_s]}] [expr {$H - $rli - [rule li_s]}] }
        inner  { list [expr {[level_y $t nx] + $hl + [rule li_s]}] [expr {[level_y $t px] - $hl - [rule li_s]}] }
        pside  { list [expr {[dict get $t pc_y] + $hl + [rule li_s]}] [expr {$H - $rli - [rule li_s]}] }
        res {
            if {![dict exists $respad $p]} { fail $what "pinshapes.$p.span" "span res but no resistor ends on '$p'" }
            lassign [dict get $respad $p] - - y1 - y2
            set mid [expr {([dict get $t ndev ylo] + [dict get $t pdev yhi])/2.0}]
            if {$y2 < $mid} { set y2 [expr {$mid - [rule li_s]/2.0}] } else { set y1 [expr {$mid + [rule li_s]/2.0}] }
            list $y1 $y2
        }
    }
}

# Implant bands span the cell at the same heights as the kit's hd cells use, and reach half an
# implant space (nsdm.2/psdm.2) past the bottom and top edges as the kit's do, so that neighbours'
# implants (and npc around poly contacts) merge at the edges and across rows, the kit's included.
# A tap cell swaps nsdm and psdm to implant its taps, keeping the kit's tap strips along the
# rails (nsdm at VGND, psdm at VPWR); its bands stop one implant space short of the neighbours'
# bands of the same kind. A threshold band (template vt.TYPE.band) spans the cell, cut round
# any device of that type and another flavour (band_pieces).
proc ds::draw_implants {k} {
    dict with k {}
    set im [dict get $t implant]
    set eh [edge_implant]
    if {[dict exists $c taps]} {
        set implants [list PSDM [list 0 $eh $W [expr {[dict get $im psdm_bot] - [rule sdm_space]}]] \
                           NSDM [list 0 [expr {[dict get $im nsdm_top] + [rule sdm_space]}] $W [expr {$H - $eh}]] \
                           NSDM [list 0 -$eh $W $eh] PSDM [list 0 [expr {$H - $eh}] $W [expr {$H + $eh}]]]
    } elseif {[dict size $island]} {
        set implants {}
        foreach {layer r} [island_implants $island $W $H $im] {
            lassign $r x0 y0 x1 y1
            if {abs($y0) < 1e-9} { set y0 -$eh }
            if {abs($y1 - $H) < 1e-9} { set y1 [expr {$H + $eh}] }
            lappend implants $layer [list $x0 $y0 $x1 $y1]
        }
    } else {
        set implants [list NSDM [list 0 -$eh $W [dict get $im nsdm_top]] {*}[psdm_band $k [expr {$H + $eh}]]]
    }
    if {[dict size $pcx]} { lappend implants NPC [list 0 [dict get $im npc_lo] $W [dict get $im npc_hi]] {*}[npc_towers $k] }
    foreach type {nfet pfet} {
        if {![dict exists $t vt $type band]} continue
        set b [dict get $t vt $type band]
        foreach piece [band_pieces $devices $type $b $W] {
            lappend implants [dict get $::ds::vt_layer [dict get $b flavour]] [list [lindex $piece 0] [dict get $b ylo] [lindex $piece 1] [dict get $b yhi]]
        }
    }
    dict create implants $implants
}

# The x spans {{x0 x1} ..} of the pp poly contacts' licons, each widened by D on both sides,
# spans closer than GAP merged (an implant notch narrower than its space rule is filled).
proc ds::pp_spans {k d gap} {
    dict with k {}
    set sp {}
    dict for {g x} $pcx {
        if {[dict get $pclevel $g] eq "pp"} { lappend sp [list [expr {$x - $hl - $d}] [expr {$x + $hl + $d}]] }
    }
    set out {}
    foreach s [lsort -real -index 0 $sp] {
        if {[llength $out] && [lindex $s 0] - [lindex $out end 1] < $gap - 1e-9} {
            lset out end 1 [expr {max([lindex $out end 1], [lindex $s 1])}]
        } else { lappend out $s }
    }
    return $out
}

# psdm from psdm_bot to YTOP, raised over each pp poly contact to one licon.9 clearance above
# its licon (there it starts where a minimum-width PMOS's psdm starts); a lower piece narrower
# than the implant's width is raised too. Every PMOS near such a contact must be narrow enough
# for its diffusion to keep psd.5a's enclosure inside the raised psdm.
proc ds::psdm_band {k ytop} {
    dict with k {}
    set bot [dict get $t implant psdm_bot]
    set spans [pp_spans $k [rule psdm_licon] [rule sdm_space]]
    if {![llength $spans]} { return [list PSDM [list 0 $bot $W $ytop]] }
    set yr [expr {[pp_y $t] + $hl + [rule psdm_licon]}]
    set x 0.0; set out [list PSDM [list 0 $yr $W $ytop]]
    foreach s [concat $spans [list [list $W $W]]] {
        lassign $s s0 s1
        if {$s0 - $x >= [rule sdm_space] - 1e-9} { lappend out PSDM [list $x $bot $s0 $yr] }
        set x [expr {max($x, $s1)}]
    }
    # p diffusion that the raised psdm would not enclose (psd.5a) is an error
    foreach sh $shapes {
        lassign $sh type x0 y0 x1 y1
        if {$type ni {pdiff pdiffc}} continue
        foreach s $spans {
            if {$x1 > [lindex $s 0] - [rule sdm_diff] && $x0 < [lindex $s 1] + [rule sdm_diff] && $y0 < $yr + [rule sdm_diff] - 1e-9 && $y1 > $yr} {
                fail $what "polycontacts" "a pp poly contact at x [format %.3f [expr {([lindex $s 0] + [lindex $s 1])/2.0}]] is too close to a PMOS whose diffusion starts at y [format %.3f $y0] (wider than [rule pfet_wmin] um)"
            }
        }
    }
    return $out
}

# npc round each pp poly contact (npc.4's enclosure as Magic draws it), run down into the npc
# band at pc_y so that no npc space (npc.2) is left between them.
proc ds::npc_towers {k} {
    dict with k {}
    set out {}
    set top [expr {[pp_y $t] + $hl + [rule npc_licon]}]
    foreach s [pp_spans $k [rule npc_licon] [rule npc_s]] {
        lappend out NPC [list {*}[lindex $s 0] [dict get $t implant npc_lo] {*}[lindex $s 1] $top]
    }
    return $out
}

# The band's x pieces: the full width, cut round each device of its type and another flavour
# (its gate plus the implant's space, hvtp.4/lvtn.3a, each side); a piece narrower than the
# implant's width (hvtp.1/lvtn.1a) is left out.
proc ds::band_pieces {devices type b W} {
    set cuts {}
    foreach d $devices {
        lassign $d dtype df x0 y0 x1 y1
        if {$dtype eq $type && $df ne [dict get $b flavour] && $y1 + [rule vt_encl] > [dict get $b ylo] && $y0 - [rule vt_encl] < [dict get $b yhi]} {
            lappend cuts [list [expr {$x0 - [rule vt_encl]}] [expr {$x1 + [rule vt_encl]}]]
        }
    }
    set pieces {}; set x 0.0
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut c0 c1
        if {$c0 - $x >= [rule vt_w] - 1e-9} { lappend pieces [list $x $c0] }
        set x [expr {max($x, $c1)}]
    }
    if {$W - $x >= [rule vt_w] - 1e-9} { lappend pieces [list $x $W] }
    return $pieces
}

# How far the implants reach past the cell's bottom and top edges (the kit's 0.19 um, half an
# implant space), and how far a tap's diffusion then stands from the edge (plus nsd.5a/psd.5a).
proc ds::edge_implant {} { expr {[rule sdm_space]/2.0} }
proc ds::tap_edge {} { expr {[edge_implant] + [rule sdm_diff]} }
