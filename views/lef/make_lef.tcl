# One LEF per template from the per-cell LEFs Magic's `lef write` leaves in build/<T>/cells/.
#   tclsh views/lef/make_lef.tcl templates/ds272.tcl build/ds272/cells OUT.lef CELL [CELL ...]
# Magic's LEF is kept as written (pins traced over the net, OBS for the rest of li1/met1,
# antenna areas); this adds what it lacks:
#  - the contact cuts (mcon, via) as obstructions (mag_cuts);
#  - one header and one END LIBRARY (Magic writes both per cell; its NOWIREEXTENSIONATPIN,
#    obsolete since LEF 5.6, is left out: OpenROAD warns on it);
#  - the template's own SITE when it has one (`site own 1`: a name of its own, never the kit's
#    unithd, which OpenROAD would silently keep at the kit's size); a template on the tech's
#    site (`site own 0`, ds272 on unithd) declares none, so a user's floorplan keeps one row set;
#  - CLASS CORE WELLTAP for the template's tap cell, CLASS CORE SPACER for cells with no devices;
#  - pins Magic merged: it writes one pin per net, so a label on the same net (the tap's
#    VPWR with VPB, VGND with VNB) is lost. Such a pin is split off by layer class: well
#    rects go to the label drawn on that well, li1/met1 rects to the label drawn on li1/met1.
#    Two labels of one net on the same class of layer (say VDDL shorted to VPWR) is an error.
# Every pin the cell description lists must come out with a shape of its own.
# Pure text processing of deterministic inputs: the same cells give the same bytes.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl schema.tcl]

proc die {msg} { puts stderr "make_lef: $msg"; exit 1 }

if {[llength $argv] < 4} { die "usage: tclsh make_lef.tcl TEMPLATE CELLS_DIR OUT.lef CELL ..." }
lassign $argv tfile cdir out
set cells [lrange $argv 3 end]
set T [ds::read_dict_file $tfile]
set prefix [dict get $T prefix]
set cells_src [file join [file dirname $tfile] .. cells]

# Magic layer of a label -> LEF layer, and the class used to split merged pins.
array set lef_layer {locali li1 metal1 met1 nwell nwell pwell pwell}
proc layer_class {l} { expr {$l in {nwell pwell} ? $l : "route"} }

# Labels of a .mag: name -> {layer x1 y1 x2 y2 (um) direction use shape index}.
proc mag_labels {path} {
    set f [open $path]; set lines [split [read $f] "\n"]; close $f
    set unit 0.01   ;# lambda of the sky130A tech in um, scaled by magscale
    set labels [dict create]; set last {}
    foreach l $lines {
        if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^[rf]label (\S+)(?: \S+)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (?:.* )?(\S+)$} $l -> ly x1 y1 x2 y2 name]} {
            set last $name
            dict set labels $name [dict create layer $ly rect [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]]
        } elseif {[regexp {^port (\d+) (\S+) (\S+) (\S+)\s*(\S*)} $l -> idx - use dir shape] && $last ne ""} {
            dict set labels $last index $idx
            dict set labels $last use $use
            dict set labels $last dir $dir
            dict set labels $last shape $shape
        }
    }
    return $labels
}

# The contact cuts of a .mag as LEF obstructions: {layer x1 y1 x2 y2 (um)}. Magic's LEF has no
# cut layer, so the router dropped vias half over a cell's own (via.1a_b, ct.1_b: Magic's
# "can't abut or partially overlap between subcells") on pins it reached next to them. Magic
# draws viali as the mcon cut (0.17) and via1 as the 0.15 cut with its 0.055 enclosure (0.26),
# a contact sometimes in several tiles: the tiles that touch make one contact, whose box must
# be that size (else this stops: a contact array would need Magic's cut rule).
array set cut_layer {viali mcon via1 via}
array set cut_shrink {viali 0.0 via1 0.055}
array set cut_size {viali 0.17 via1 0.26}
proc mag_cuts {path} {
    global cut_layer cut_shrink cut_size
    set f [open $path]; set lines [split [read $f] "\n"]; close $f
    set unit 0.01; set ly ""; set tiles {}
    foreach l $lines {
        if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>$} $l -> ly]} continue
        if {[info exists cut_layer($ly)] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]} {
            dict lappend tiles $ly [list $x1 $y1 $x2 $y2]
        }
    }
    set cuts {}
    dict for {ly rs} $tiles {
        # contacts: groups of touching tiles
        set groups {}
        foreach r $rs {
            lassign $r x1 y1 x2 y2
            set mine [list $r]; set rest {}
            foreach g $groups {
                set touch 0
                foreach o $g { lassign $o a1 b1 a2 b2; if {$x1 <= $a2 && $x2 >= $a1 && $y1 <= $b2 && $y2 >= $b1} { set touch 1; break } }
                if {$touch} { set mine [concat $mine $g] } else { lappend rest $g }
            }
            set groups [concat $rest [list $mine]]
        }
        foreach g $groups {
            set x1 [tcl::mathfunc::min {*}[lmap o $g {lindex $o 0}]]; set y1 [tcl::mathfunc::min {*}[lmap o $g {lindex $o 1}]]
            set x2 [tcl::mathfunc::max {*}[lmap o $g {lindex $o 2}]]; set y2 [tcl::mathfunc::max {*}[lmap o $g {lindex $o 3}]]
            foreach d [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]] {
                if {abs($d - $cut_size($ly)) > 1e-6} { error "$path: a $ly contact [format %.3f $d] um across, not $cut_size($ly)" }
            }
            set d $cut_shrink($ly)
            lappend cuts [list $cut_layer($ly) {*}[lmap v [list $x1 $y1] {format %.3f [expr {$v * $unit + $d}]}] {*}[lmap v [list $x2 $y2] {format %.3f [expr {$v * $unit - $d}]}]]
        }
    }
    return $cuts
}

# Magic's LEF of one cell: {header-lines pins {name {attr-lines ports}} obs-lines trailer}.
# ports is a list of {layer x1 y1 x2 y2}; attribute lines are kept verbatim.
proc read_macro {path name} {
    set f [open $path]; set lines [split [read $f] "\n"]; close $f
    set state top; set head {}; set pins [dict create]; set order {}; set obs {}
    foreach l $lines {
        set w [string trim $l]
        switch -regexp -matchvar m -- $state,$w {
            {^top,MACRO (\S+)$} {
                if {[lindex $m 1] ne $name} { die "$path: MACRO [lindex $m 1], expected $name" }
                set state macro
            }
            {^macro,PIN (\S+)$} { set pin [lindex $m 1]; lappend order $pin; set attrs {}; set ports {}; set state pin }
            {^macro,OBS$} { set state obs }
            {^macro,END (\S+)$} { set state done }
            {^macro,} { lappend head $w }
            {^pin,PORT$} { set state port }
            {^pin,END (\S+)$} { dict set pins $pin [list $attrs $ports]; set state macro }
            {^pin,} { lappend attrs $w }
            {^port,LAYER (\S+) ;$} { set ly [lindex $m 1] }
            {^port,RECT (\S+) (\S+) (\S+) (\S+) ;$} { lappend ports [list $ly {*}[lrange $m 1 4]] }
            {^port,END$} { set state pin }
            {^obs,LAYER (\S+) ;$} { set ly [lindex $m 1] }
            {^obs,RECT (\S+) (\S+) (\S+) (\S+) ;$} { lappend obs [list $ly {*}[lrange $m 1 4]] }
            {^obs,END$} { set state macro }
            {^(top|done),} {}
            default { die "$path: unexpected line in $state: '$w'" }
        }
    }
    if {$state ne "done"} { die "$path: MACRO $name not closed" }
    return [list $head $order $pins $obs]
}

proc covers {r x y} {
    lassign $r ly x1 y1 x2 y2
    expr {$x1 - 1e-6 <= $x && $x <= $x2 + 1e-6 && $y1 - 1e-6 <= $y && $y <= $y2 + 1e-6}
}

proc rect_lines {rects} {
    set o {}; set cur {}
    foreach r $rects {
        lassign $r ly x1 y1 x2 y2
        if {$ly ne $cur} { lappend o "      LAYER $ly ;"; set cur $ly }
        lappend o [format "        RECT %s %s %s %s ;" $x1 $y1 $x2 $y2]
    }
    return $o
}

proc pin_lines {name attrs rects} {
    set o [list "  PIN $name"]
    foreach a $attrs { lappend o "    $a" }
    lappend o "    PORT" {*}[rect_lines $rects] "    END" "  END $name"
    return $o
}

proc macro_lines {tfile T cells_src cdir cell} {
    global lef_layer
    set prefix [dict get $T prefix]; set name $prefix$cell
    set desc [ds::read_dict_file [file join $cells_src $cell layout.tcl]]
    lassign [read_macro [file join $cdir $name.lef] $name] head order pins obs
    set labels [mag_labels [file join $cdir $name.mag]]

    # Split off the pins Magic merged into another pin of the same net.
    foreach lab [dict keys $labels] {
        if {[dict exists $pins $lab]} continue
        set L [dict get $labels $lab]
        set ly $lef_layer([dict get $L layer])
        lassign [dict get $L rect] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        set host {}
        dict for {p pv} $pins {
            foreach r [lindex $pv 1] {
                if {[lindex $r 0] eq $ly && [covers $r $cx $cy]} { set host $p }
            }
        }
        if {$host eq ""} { die "$name: label $lab ($ly) lies on no pin Magic wrote" }
        set cls [layer_class $ly]
        set hcls [layer_class $lef_layer([dict get $labels $host layer])]
        if {$cls eq $hcls} { die "$name: $lab and $host are one net on $ly: $lab has no shape of its own" }
        lassign [dict get $pins $host] hattrs hrects
        set mine [lmap r $hrects {expr {[layer_class [lindex $r 0]] eq $cls ? [list $r] : [continue]}}]
        set mine [concat {*}$mine]
        set rest [lmap r $hrects {expr {[layer_class [lindex $r 0]] ne $cls ? [list $r] : [continue]}}]
        set rest [concat {*}$rest]
        dict set pins $host [list $hattrs $rest]
        set attrs [list "DIRECTION [dict get {input INPUT output OUTPUT bidirectional INOUT tristate {OUTPUT TRISTATE}} [dict get $L dir]] ;" \
                        "USE [string toupper [dict get $L use]] ;"]
        if {[dict get $L shape] eq "abutment"} { lappend attrs "SHAPE ABUTMENT ;" }
        dict set pins $lab [list $attrs $mine]
    }
    # Every pin of the description, each with a shape.
    foreach p [dict keys [dict get $desc pins]] {
        if {![dict exists $pins $p] || ![llength [lindex [dict get $pins $p] 1]]} { die "$name: pin $p missing from the LEF" }
    }
    dict for {p pv} $pins {
        if {![dict exists [dict get $desc pins] $p]} { die "$name: LEF pin $p not in cells/$cell/layout.tcl" }
    }

    set signal [llength [lmap {p v} [dict get $desc pins] {expr {[dict get $v use] eq "signal" ? $p : [continue]}}]]
    if {$cell eq [dict get $T tap cell]} { set class "CORE WELLTAP"
    } elseif {![dict exists $desc columns] && !$signal} { set class "CORE SPACER"
    } else { set class "CORE" }

    set o [list "MACRO $name"]
    set seen_site 0
    foreach h $head {
        if {[regexp {^CLASS } $h]} { set h "CLASS $class ;" }
        if {[regexp {^SITE (\S+) ;} $h -> s]} {
            if {$s ne [dict get $T site name]} { die "$name: SITE $s, template site is [dict get $T site name]" }
            incr seen_site
        }
        lappend o "  $h"
    }
    if {!$seen_site} { die "$name: no SITE line" }
    # Pins in the order of their port index in the layout.
    set byidx [lsort -integer -index 1 [lmap p [dict keys $pins] {list $p [dict get $labels $p index]}]]
    foreach pi $byidx {
        set p [lindex $pi 0]
        lassign [dict get $pins $p] attrs rects
        lappend o {*}[pin_lines $p $attrs $rects]
    }
    set obs [concat $obs [mag_cuts [file join $cdir $name.mag]]]
    if {[llength $obs]} { lappend o "  OBS" {*}[rect_lines $obs] "  END" }
    lappend o "END $name" ""
    return $o
}

set site [dict get $T site name]
set o [list "# [dict get $T name]: generated by views/lef/make_lef.tcl from Magic's LEF of each cell; do not edit." \
    "VERSION 5.7 ;" "  DIVIDERCHAR \"/\" ;" "  BUSBITCHARS \"\[\]\" ;" ""]
if {[dict get $T site own]} {
    lappend o "SITE $site" "  CLASS CORE ;" "  SYMMETRY Y ;" \
        [format "  SIZE %.3f BY %.3f ;" [dict get $T site width] [dict get $T height]] "END $site" ""
}
foreach c $cells {
    if {[catch {lappend o {*}[macro_lines $tfile $T $cells_src $cdir $c]} err]} { die "$c: $err" }
}
lappend o "END LIBRARY"

file mkdir [file dirname $out]
set tmp $out.tmp
set f [open $tmp w]; fconfigure $f -translation lf; puts $f [join $o "\n"]; close $f
file rename -force $tmp $out
