# The well island of a cell (level shifters): PMOS of the n row in an nwell of their own, tied
# by an ntap to the island's net. Sourced by geometry.tcl; uses its diff_groups and tap_height.
namespace eval ds {}

proc ds::in_island {island s} {
    expr {[dict size $island] && $s >= [lindex [dict get $island slots] 0] && $s <= [lindex [dict get $island slots] 1]}
}

# The island of a cell (one at most). Returns {} or a dict: net slots tap box {x0 y0 x1 y1}
# split (x where the island's psdm gives way to the ntap's nsdm) taprect tx ylo strip,
# and the main nwell's own taps: mainrect mainnsdm mainprect mainpsdm.
proc ds::island_geometry {c t what} {
    if {![dict exists $c islands]} { return {} }
    set isl [dict get $c islands]
    if {[dict size $isl] != 1} { fail $what "islands" "one island per cell" }
    set net [lindex $isl 0]; set d [lindex $isl 1]
    lassign [dict get $d slots] a b
    lassign [island_bottom $t] ibot iylo
    lassign [island_devices $c $t $what $net $a $b $iylo] x0 x1 top
    set tap [island_ntap $c $t $what $net [dict get $d tap] $x1 $ibot]
    lassign [island_box $t $what $net $x0 $top $ibot $tap] box strip
    lassign $tap tx thl ty0 ty1
    set r [dict create net $net slots [list $a $b] tap [dict get $d tap] box $box split [expr {($x1 + $tx - $thl)/2.0}] \
        taprect [list [expr {$tx-$thl}] $ty0 [expr {$tx+$thl}] $ty1] tx $tx ylo $iylo \
        strip $strip]
    dict merge $r [island_main_taps $c $t $what $net [dict get $d maintap]]
}

# The island's well bottom, above the cell's bottom edge, keeps diff/tap.9 from the ndiff of the
# mirrored row below, which every cell (ours, hd's, hs's: down to 0.135 in hs's GDS) keeps at
# least half a diffusion space (difftap.3 / 2) from the edge, and nwell.2a from that row's
# nwell. It does not keep clear of another island across that edge: no row leaves room for
# both that and the nwell above (docs/templates.md, "Row conventions"), so a cell with an island
# stands in upright rows only (row_faults: its LEF has no X symmetry). Its devices also stay as
# far from the edge as a tap's diffusion (tap_edge): a row below puts its nsdm strip half an
# implant space over the edge, and our psdm must enclose the pdiff past it.
# Returns {well_bottom device_bottom}.
proc ds::island_bottom {t} {
    set ibot [expr {max(0, [rule nwell_ndiff] - [rule diff_s]/2.0, [rule nwell_s] - [dict get $t nwell ylo])}]
    set iylo [expr {max($ibot + [rule nwell_pdiff], [tap_edge])}]
    list [expr {$iylo - [rule nwell_pdiff]}] $iylo
}

# x extent and top of the island's diffusion: {x0 x1 top}.
proc ds::island_devices {c t what net a b iylo} {
    set cp [dict get $t slot_pitch]; set hl [expr {[rule licon]/2.0}]
    set cols [expr {[dict exists $c columns] ? [dict get $c columns] : {}}]
    set inside {}
    foreach col $cols { if {[dict get $col slot] >= $a && [dict get $col slot] <= $b} { lappend inside $col } }
    set x0 1e9; set x1 -1e9; set top -1e9
    foreach g [diff_groups $inside n $cp] {
        set ws [lmap col $g {expr {[dict get $col kind] eq "gate" ? [dict get $col wn] : [continue]}}]
        set top [expr {max($top, $iylo + [tcl::mathfunc::max {*}$ws])}]
        foreach col [list [lindex $g 0] [lindex $g end]] sgn {-1 1} {
            set x [expr {[dict get $col slot]*$cp}]
            set e [diff_ext $col]
            set x0 [expr {min($x0, $x - $e)}]; set x1 [expr {max($x1, $x + $sgn*$e)}]
        }
    }
    if {$x1 < $x0} { fail $what "islands.$net.slots" "no device in slots $a..$b" }
    list $x0 $x1 $top
}

# The ntap lies on its side (licon.7's 0.12 enclosure in x) to stay low: as tall as its licon
# (plus the area rule, in 0.01 steps so that the licon centres on the 5 nm grid), its li1 one
# li1 space above the rail's, and no lower than the well's enclosure of it (as of the island's
# pdiff, diff/tap.8) above the island's bottom. Returns {tx half_width y0 y1}.
proc ds::island_ntap {c t what net s x1 ibot} {
    set tx [expr {$s*[dict get $t slot_pitch]}]
    set tw [expr {[rule licon] + 2*[rule tap_licon1]}]
    set th [expr {max([rule licon], ceil([rule sdm_area]/$tw/0.01 - 1e-9)*0.01)}]
    set rli [expr {[dict get $t rail li_w]/2.0}]
    set ty0 [expr {max($rli + [rule li_s] + [rule li_licon1] - ($th - [rule licon])/2.0, $ibot + [rule nwell_pdiff])}]; set ty1 [expr {$ty0 + $th}]
    set thl [expr {$tw/2.0}]
    if {$tx - $thl < $x1 + [rule diff_s] - 1e-9} {
        fail $what "islands.$net.tap" "the ntap at slot $s must sit right of the island's diffusion, one diffusion space ([rule diff_s] um) clear"
    }
    if {$ty0 - [rule nwell_pdiff] < $ibot - 1e-9} { fail $what "islands.$net.tap" "internal: ntap below the island's bottom" }
    list $tx $thl $ty0 $ty1
}

# The island's well box, and the bottom of the main nwell's strip above it ({} if none): {box strip}.
# The island stays one nwell space below the mirrored row above's nwell (which starts
# an overhang below the row edge).
# Where the row is tall enough, the main nwell keeps a full-width strip (one nwell width
# tall, one nwell space above the island) along the top edge: a cell above then sees a plain
# row edge whatever sits there. In a lower row (ds272) there is no room for it, and the
# cut's edges reach the top edge. (Either way a cell with an island stands in upright rows
# only, never across a rail from another: docs/templates.md, "Row conventions".)
proc ds::island_box {t what net x0 top ibot tap} {
    lassign $tap tx thl - ty1
    set e [rule nwell_pdiff]
    set top [expr {max($top, $ty1) + $e}]
    set box [list [expr {$x0 - $e}] $ibot [expr {$tx + $thl + $e}] [expr {max($top, $ibot + [rule nwell_w])}]]
    set H [dict get $t height]
    set oh [dict get $t nwell overhang]
    if {[lindex $box 3] > $H - $oh - [rule nwell_s] + 1e-9} {
        fail $what "islands.$net" "island well top [format %.3f [lindex $box 3]] within [rule nwell_s] um of the next row's nwell; use narrower island devices"
    }
    set ys [expr {[lindex $box 3] + [rule nwell_s]}]
    list $box [expr {$H + $oh - $ys >= [rule nwell_w] - 1e-9 ? $ys : {}}]
}

# The main nwell piece right of the island is cut off from the row's taps when a mirrored
# copy abuts: the cell ties it itself, by an ntap on VPWR at slot maintap (the cell's last).
# Its nsdm runs from one implant enclosure left of it to the cell's edge, where a mirrored
# neighbour's merges with it; it must be wide enough on its own (nsdm.1).
# A ptap below it on VGND makes the cell a full tap for latch-up (LU.2/LU.3) however wide it
# is; its psdm likewise runs to the edge, over the whole column under the ntap's nsdm (no
# implant sliver between the bands).
proc ds::island_main_taps {c t what net m} {
    set H [dict get $t height]; set hl [expr {[rule licon]/2.0}]
    set W [expr {[dict get $c sites] * [dict get $t site width]}]
    set mx [expr {$m*[dict get $t slot_pitch]}]
    set my1 [expr {$H - [tap_edge]}]
    set mth [tap_height]
    set nx0 [expr {$mx - $hl - [rule sdm_diff]}]
    if {$W - $nx0 < [rule sdm_space] - 1e-9} { fail $what "islands.$net.maintap" "slot $m leaves its nsdm narrower than [rule sdm_space] um" }
    if {$mx + $hl + [rule sdm_diff] > $W + 1e-9} { fail $what "islands.$net.maintap" "slot $m is too close to the cell edge" }
    set py0 [tap_edge]
    dict create mainrect [list [expr {$mx-$hl}] [expr {$my1-$mth}] [expr {$mx+$hl}] $my1] \
        mainnsdm [list $nx0 [expr {$my1 - $mth - [rule sdm_diff]}] $W [expr {$H - [edge_implant]}]] \
        mainprect [list [expr {$mx-$hl}] $py0 [expr {$mx+$hl}] [expr {$py0+$mth}]] \
        mainpsdm [list $nx0 [edge_implant] $W [expr {$my1 - $mth - [rule sdm_diff]}]] \
        mainstrips [list NSDM [list $nx0 0 $W [edge_implant]] PSDM [list $nx0 [expr {$H - [edge_implant]}] $W $H]]
}

# The island's ntap (its li1 running up to the l level for a wire to pick it up) and the main
# nwell's own ntap and ptap, strapped to the rails.
proc ds::draw_island_taps {k} {
    dict with k {}
    if {![dict size $island]} { return {} }
    set S {}
    lassign [dict get $island taprect] x0 y0 x1 y1
    set tx [dict get $island tx]; set cy [expr {($y0+$y1)/2.0}]
    lappend S [rect nsubdiff $x0 $y0 $x1 $y1]
    lappend S [rect nsubdiffcont [expr {$tx-$hl}] [expr {$cy-$hl}] [expr {$tx+$hl}] [expr {$cy+$hl}]]
    lappend S [rect locali [expr {$tx-$hl}] [expr {$cy-$hl-[rule li_licon1]}] [expr {$tx+$hl}] [expr {$cy+$hl+[rule li_licon1]}]]
    lassign [dict get $island mainrect] x0 y0 x1 y1
    lappend S [rect nsubdiff $x0 $y0 $x1 $y1]
    lappend S [rect nsubdiffcont $x0 [expr {$y0+[rule tap_licon1]}] $x1 [expr {$y1-[rule tap_licon1]}]]
    lappend S [rect locali $x0 [expr {$y0+[rule tap_licon1]-[rule li_licon1]}] $x1 $H]
    lassign [dict get $island mainprect] x0 y0 x1 y1
    lappend S [rect psubdiff $x0 $y0 $x1 $y1]
    lappend S [rect psubdiffcont $x0 [expr {$y0+[rule tap_licon1]}] $x1 [expr {$y1-[rule tap_licon1]}]]
    lappend S [rect locali $x0 0 $x1 [expr {$y1-[rule tap_licon1]+[rule li_licon1]}]]
    dict create shapes $S
}

# The island's pdiff gets psdm from its well's left edge to the split (joining the upper
# band), from the kit's nsdm strip along the VGND edge up (the row below's nsdm reaches half an
# implant space over the edge, a tap's psdm starts there: psdm across the edge met it at an
# offset, psdm.1/psdm.2); the n row's nsdm runs left of the island and from the split on (over
# its ntap), and as that strip under the island.
proc ds::island_implants {island W H im} {
    set ix0 [lindex [dict get $island box] 0]; set sx [dict get $island split]
    lassign [dict get $island mainnsdm] nx0 ny0 - -
    set eh [edge_implant]
    list NSDM [list 0 0 $ix0 [dict get $im nsdm_top]] NSDM [list $sx 0 $nx0 [dict get $im nsdm_top]] \
         NSDM [list $ix0 0 $sx $eh] \
         NSDM [dict get $island mainnsdm] PSDM [dict get $island mainpsdm] \
         PSDM [list 0 [dict get $im psdm_bot] $nx0 $H] \
         PSDM [list $ix0 $eh $sx $H] {*}[dict get $island mainstrips]
}
