# Reading and validating templates and cell descriptions.
# Every error names the cell (or template) and the field, and is raised before anything is written.
source [file join [file dirname [file normalize [info script]]] rules.tcl]
namespace eval ds {
    variable template_keys {name prefix height site slot_pitch rail tracks nwell ndev pdev implant pc_y rail_reach keepout tap vt}
    variable cell_keys     {name sites pins columns polycontacts pinshapes taps straps resistors islands wires vt pitch}
    variable cell_required {name sites pins}
    variable pin_keys      {dir use}
    variable pin_dirs      {input output inout}
    variable pin_uses      {signal power ground}
    variable column_keys   {sd {slot kind p n reach strap} gate {slot kind net netp netn wp wn vtp vtn l} node {slot kind}}
    variable body_pins     {VPWR VGND VPB VNB}
    variable levels        {nx n l pc u pp p px t1 t2 t3 t4 t5}
}

proc ds::fail {what field msg} {
    error "drawshift: $what: field '$field': $msg" {} DRAWSHIFT
}

# Source a data file that evaluates to one dict; the file's last command is the dict.
proc ds::read_dict_file {path} {
    if {![file readable $path]} { error "drawshift: cannot read '$path'" {} DRAWSHIFT }
    set f [open $path]; set body [read $f]; close $f
    if {[catch {set d [namespace eval ::ds::sandbox $body]} err]} {
        error "drawshift: $path: not a valid description: $err" {} DRAWSHIFT
    }
    if {[catch {dict size $d}]} { error "drawshift: $path: does not evaluate to a dict" {} DRAWSHIFT }
    return $d
}

proc ds::is_num {v} { expr {[string is double -strict $v]} }

# A gate net NET.k (k digits) is NET with a poly contact of its own: gates of one net that lie
# apart, with other nets' gates between them, each group joined by its own contact (wires join
# the groups; LVS proves it).
proc ds::base_net {g} { regsub {\.[0-9]+$} $g {} }

# The nets of a gate column: {p-side net n-side net} (the same net twice unless it is split).
proc ds::gate_nets {col} {
    if {[dict exists $col net]} { return [list [dict get $col net] [dict get $col net]] }
    list [dict get $col netp] [dict get $col netn]
}

proc ds::check_keys {what field d allowed} {
    foreach k [dict keys $d] {
        if {$k ni $allowed} { fail $what "$field$k" "unknown key (allowed: [join $allowed {, }])" }
    }
}

proc ds::validate_template {t} {
    variable template_keys
    set what "template [expr {[dict exists $t name] ? [dict get $t name] : {?}}]"
    check_keys $what "" $t $template_keys
    foreach k $template_keys { if {![dict exists $t $k]} { fail $what $k "missing" } }
    foreach k {height slot_pitch pc_y rail_reach} {
        if {![is_num [dict get $t $k]] || [dict get $t $k] <= 0} { fail $what $k "must be a positive number" }
    }
    set sw [dict get $t site width]
    if {abs(2*[dict get $t slot_pitch] - $sw) > 1e-9} { fail $what slot_pitch "must be half the site width ($sw)" }
    foreach k {nsdm_top psdm_bot npc_lo npc_hi} {
        if {![dict exists $t implant $k] || ![is_num [dict get $t implant $k]]} { fail $what "implant.$k" "missing or not a number" }
    }
    foreach row {ndev pdev} {
        if {[dict get $t $row ylo] >= [dict get $t $row yhi]} { fail $what "$row" "ylo must be below yhi" }
    }
    if {![dict exists $t site own] || [dict get $t site own] ni {0 1}} { fail $what "site.own" "must be 1 (the LEF declares the site) or 0 (a site of the tech LEF)" }
    validate_template_vt $t $what
    return $t
}

# vt: {nfet {default F ?band B?} pfet {...}}: each device type's default threshold flavour, and
# optionally a band {flavour F ylo Y yhi Y}: the flavour's implant drawn over the full cell width
# between ylo and yhi (the kit's convention at the cell edges).
proc ds::validate_template_vt {t what} {
    variable devices
    foreach type {nfet pfet} {
        if {![dict exists $t vt $type default]} { fail $what "vt.$type.default" "missing" }
        check_keys $what "vt.$type." [dict get $t vt $type] {default band}
        set f [dict get $t vt $type default]
        if {![dict exists $devices $type $f]} { fail $what "vt.$type.default" "no $type of flavour '$f' (one of [dict keys [dict get $devices $type]])" }
        if {[dict exists $t vt $type band]} {
            set b [dict get $t vt $type band]
            check_keys $what "vt.$type.band." $b {flavour ylo yhi}
            foreach k {flavour ylo yhi} { if {![dict exists $b $k]} { fail $what "vt.$type.band.$k" "missing" } }
            if {![dict exists $devices $type [dict get $b flavour]] || [dict get $b flavour] eq "standard"} {
                fail $what "vt.$type.band.flavour" "must be a non-standard flavour of $type"
            }
            if {[dict get $b yhi] - [dict get $b ylo] < [rule vt_w] - 1e-9} { fail $what "vt.$type.band" "narrower than [rule vt_w] um" }
        }
    }
}

# A threshold flavour given by a cell (vt.p, vt.n) or a column (vtp, vtn).
proc ds::check_flavour {what field f} {
    if {$f ni {standard hvt lvt}} { fail $what $field "unknown flavour '$f' (standard, hvt or lvt)" }
}

# Validate a cell against a template: keys, pins, nets, widths, slots.
proc ds::validate_cell {c t} {
    variable levels
    variable cell_keys; variable cell_required; variable pin_keys; variable pin_dirs; variable pin_uses
    variable column_keys; variable body_pins
    set what "cell [expr {[dict exists $c name] ? [dict get $c name] : {?}}]"
    check_keys $what "" $c $cell_keys
    foreach k $cell_required { if {![dict exists $c $k]} { fail $what $k "missing" } }
    if {[dict exists $c vt]} {
        if {[catch {dict size [dict get $c vt]}]} { fail $what vt "must be a dict {p FLAVOUR n FLAVOUR}" }
        check_keys $what "vt." [dict get $c vt] {p n}
        dict for {side f} [dict get $c vt] { check_flavour $what "vt.$side" $f }
    }
    if {[dict exists $c pitch]} {
        if {[dict get $c pitch] ne "min"} { fail $what pitch "must be min (columns at the rules' minimum pitch)" }
        if {[dict exists $c islands]} { fail $what pitch "a cell with a well island keeps the template's slot pitch" }
    }
    set sites [dict get $c sites]
    if {![string is integer -strict $sites] || $sites < 1} { fail $what sites "must be a positive integer, got '$sites'" }
    set maxslot [expr {2*$sites}]

    set pins [dict get $c pins]
    if {[catch {dict size $pins}]} { fail $what pins "must be a dict of pin -> {dir .. use ..}" }
    foreach {p a} $pins {
        check_keys $what "pins.$p." $a $pin_keys
        foreach k $pin_keys { if {![dict exists $a $k]} { fail $what "pins.$p.$k" "missing" } }
        if {[dict get $a dir] ni $pin_dirs} { fail $what "pins.$p.dir" "must be one of $pin_dirs" }
        if {[dict get $a use] ni $pin_uses} { fail $what "pins.$p.use" "must be one of $pin_uses" }
    }
    foreach p $body_pins { if {![dict exists $pins $p]} { fail $what "pins.$p" "every cell has the pin $p" } }

    # Nets: pins plus internal nodes that appear on a diffusion column.
    set sdnets {}
    set gates {}; set splitnets {}
    set col_index 0
    set ndev_max [expr {[dict get $t ndev yhi] - [dict get $t ndev ylo]}]
    set pdev_max [expr {[dict get $t pdev yhi] - [dict get $t pdev ylo]}]
    set cols [expr {[dict exists $c columns] ? [dict get $c columns] : {}}]
    set lastslot -99; set lastkind {}
    foreach col $cols {
        set f "columns\[$col_index\]"
        if {[catch {dict size $col}]} { fail $what $f "must be a dict" }
        foreach k {slot kind} { if {![dict exists $col $k]} { fail $what "$f.$k" "missing" } }
        set kind [dict get $col kind]
        if {![dict exists $column_keys $kind]} { fail $what "$f.kind" "unknown kind '$kind' (sd, gate or node)" }
        check_keys $what "$f." $col [dict get $column_keys $kind]
        set s [dict get $col slot]
        if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} {
            fail $what "$f.slot" "slot '$s' outside the cell (1 .. [expr {$maxslot-1}] for $sites sites)"
        }
        if {$s <= $lastslot} { fail $what "$f.slot" "columns must be in increasing slot order" }
        # Two contacts, or two gates, one slot apart would break licon.2 or poly.2.
        if {$s == $lastslot + 1 && $kind eq $lastkind && $kind ne "node"} { fail $what "$f.slot" "two $kind columns in adjacent slots" }
        set lastslot $s; set lastkind $kind
        switch -- [dict get $col kind] {
            sd {
                foreach side {p n} {
                    if {![dict exists $col $side]} { fail $what "$f.$side" "missing (use - for no diffusion)" }
                    set net [dict get $col $side]
                    if {$net ne "-"} { lappend sdnets $net }
                }
                if {[dict exists $col reach] && [dict get $col reach] ni {rail contact full}} {
                    fail $what "$f.reach" "must be rail, contact or full"
                }
                if {[dict exists $col strap] && [dict get $col strap] ni {join split}} {
                    fail $what "$f.strap" "must be join or split"
                }
            }
            gate {
                # net: one poly line for both devices; netp and netn: a split gate, its poly cut
                # between the p device (netp, contact at level pp) and the n device (netn, at pc).
                set split [expr {[dict exists $col netp] || [dict exists $col netn]}]
                if {$split && [dict exists $col net]} { fail $what "$f.net" "give net, or netp and netn (a split gate), not both" }
                if {$split} {
                    foreach k {netp netn} { if {![dict exists $col $k]} { fail $what "$f.$k" "missing (a split gate names both)" } }
                    if {[dict exists $col wp] && [dict exists $col wn] && ([dict get $col wp] <= 0 || [dict get $col wn] <= 0)} { fail $what "$f" "a split gate has a device on both sides" }
                    lappend splitnets p [dict get $col netp] n [dict get $col netn]
                } elseif {![dict exists $col net]} { fail $what "$f.net" "missing" }
                foreach k {vtp vtn} { if {[dict exists $col $k]} { check_flavour $what "$f.$k" [dict get $col $k] } }
                if {[dict exists $col l] && (![is_num [dict get $col l]] || [dict get $col l] < [rule poly_w] - 1e-9)} {
                    fail $what "$f.l" "gate length must be a number >= [rule poly_w] um, got '[dict get $col l]'"
                }
                lappend gates {*}[lsort -unique [gate_nets $col]]
                foreach {w max} [list wn $ndev_max wp $pdev_max] {
                    if {![dict exists $col $w]} { fail $what "$f.$w" "missing (0 for no device)" }
                    set v [dict get $col $w]
                    if {![is_num $v] || $v < 0} { fail $what "$f.$w" "must be a width in um, got '$v'" }
                    set wmin [rule [expr {$w eq "wp" ? "pfet_wmin" : "nfet_wmin"}]]
                    if {$v > 0 && $v < $wmin} { fail $what "$f.$w" "width $v um below the minimum device width ($wmin um)" }
                    if {$v > $max + 1e-9} {
                        fail $what "$f.$w" "width $v um does not fit the [dict get $t name] device row (max [format %.3f $max] um)"
                    }
                }
            }
        }
        incr col_index
    }
    # Resistors: a vertical poly resistor in one half of the row, from a contact on the half's
    # supply (outer, at the rail side) to a contact on a net (inner).
    if {[dict exists $c resistors]} {
        foreach {r rs} [dict get $c resistors] {
            if {[catch {dict size $rs}]} { fail $what "resistors.$r" "must be a dict {slot S half n|p net NET l L}" }
            check_keys $what "resistors.$r." $rs {slot half net l}
            foreach k {slot half net l} { if {![dict exists $rs $k]} { fail $what "resistors.$r.$k" "missing" } }
            set s [dict get $rs slot]
            if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "resistors.$r.slot" "slot '$s' outside the cell" }
            if {[dict get $rs half] ni {n p}} { fail $what "resistors.$r.half" "must be n or p" }
            set l [dict get $rs l]
            if {![is_num $l] || $l <= 0} { fail $what "resistors.$r.l" "must be a length in um, got '$l'" }
            if {![dict exists $pins [dict get $rs net]]} { fail $what "resistors.$r.net" "'[dict get $rs net]' is not a pin" }
            set half_supply [expr {[dict get $rs half] eq "n" ? "VGND" : "VPWR"}]
            if {[dict get $rs net] eq $half_supply} { fail $what "resistors.$r.net" "the inner end is the half's own supply $half_supply" }
            lappend sdnets [dict get $rs net]
        }
    }
    set nets [lsort -unique [concat [dict keys $pins] $sdnets]]
    foreach g $gates {
        if {[base_net $g] ni $nets} { fail $what "columns" "gate net '$g' is neither a pin nor an internal node on a diffusion" }
        if {![dict exists $c polycontacts $g]} { fail $what "polycontacts.$g" "gate net '$g' has no poly contact" }
    }
    if {[dict exists $c polycontacts]} {
        foreach {g pc} [dict get $c polycontacts] {
            if {$g ni $gates} { fail $what "polycontacts.$g" "no gate carries net '$g'" }
            if {[catch {dict get $pc slot} s]} { fail $what "polycontacts.$g.slot" "missing" }
            check_keys $what "polycontacts.$g." $pc {slot pad level}
            if {[dict exists $pc pad] && [dict get $pc pad] ni {x y}} { fail $what "polycontacts.$g.pad" "must be x or y (the li1 enclosure's direction)" }
            # level pp: the contact sits above pc_y, as high as a minimum-width PMOS lets it
            # (split gates' p sides); the default is pc.
            set lv [expr {[dict exists $pc level] ? [dict get $pc level] : "pc"}]
            if {$lv ni {pc pp}} { fail $what "polycontacts.$g.level" "must be pc or pp" }
            foreach {side n} $splitnets {
                if {$n eq $g && $lv ne [dict get {p pp n pc} $side]} { fail $what "polycontacts.$g.level" "the $side side of a split gate takes its contact at level [dict get {p pp n pc} $side]" }
            }
            if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "polycontacts.$g.slot" "slot '$s' outside the cell" }
        }
    }
    # Signal pins must have a shape and be reachable.
    foreach {p a} $pins {
        if {[dict get $a use] ne "signal"} continue
        if {![dict exists $c pinshapes $p]} { fail $what "pinshapes.$p" "signal pin '$p' has no pin shape" }
        if {$p ni $gates && $p ni $sdnets} { fail $what "pins.$p" "signal pin '$p' is on no gate and no diffusion" }
    }
    if {[dict exists $c pinshapes]} {
        foreach {p sh} [dict get $c pinshapes] {
            if {![dict exists $pins $p]} { fail $what "pinshapes.$p" "'$p' is not a pin" }
            foreach k {slots span} { if {![dict exists $sh $k]} { fail $what "pinshapes.$p.$k" "missing" } }
            foreach s [dict get $sh slots] {
                if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "pinshapes.$p.slots" "slot '$s' outside the cell" }
            }
            if {[dict get $sh span] ni {pinbar device inner pside res met1}} { fail $what "pinshapes.$p.span" "must be pinbar, device, inner, pside, res or met1" }
            check_keys $what "pinshapes.$p." $sh {slots span level}
            if {[dict get $sh span] eq "met1"} {
                if {![dict exists $sh level] || [dict get $sh level] ni $levels} { fail $what "pinshapes.$p.level" "a met1 pin needs a level, one of $levels" }
            }
        }
    }
    # Straps: a horizontal li1 at pc_y joining a net's columns (and its poly contact pad).
    if {[dict exists $c straps]} {
        foreach {n st} [dict get $c straps] {
            if {$n ni $nets} { fail $what "straps.$n" "'$n' is neither a pin nor a net on a diffusion" }
            if {[catch {dict get $st slots} ss]} { fail $what "straps.$n.slots" "missing" }
            check_keys $what "straps.$n." $st {slots}
            if {[llength $ss] != 2} { fail $what "straps.$n.slots" "give two slots (the strap's ends)" }
            foreach s $ss {
                if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "straps.$n.slots" "slot '$s' outside the cell" }
            }
        }
    }
    # Islands: {NET {slots {A B} tap S maintap S}}, NET a power pin other than the rails'.
    if {[dict exists $c islands]} {
        foreach {n d} [dict get $c islands] {
            if {![dict exists $pins $n] || [dict get $pins $n use] ne "power" || $n in {VPWR VPB}} {
                fail $what "islands.$n" "an island's net must be a power pin of its own (not VPWR/VPB)"
            }
            if {[catch {dict size $d}]} { fail $what "islands.$n" "must be a dict {slots {A B} tap S maintap S}" }
            check_keys $what "islands.$n." $d {slots tap maintap}
            foreach k {slots tap maintap} { if {![dict exists $d $k]} { fail $what "islands.$n.$k" "missing" } }
            if {[llength [dict get $d slots]] != 2} { fail $what "islands.$n.slots" "give the first and last slot" }
            foreach s [concat [dict get $d slots] [dict get $d tap] [dict get $d maintap]] {
                if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "islands.$n" "slot '$s' outside the cell" }
            }
        }
    }
    # Wires: {layer li|met1 path {{SLOT LEVEL} ...}}, each step horizontal or vertical.
    if {[dict exists $c wires]} {
        set i 0
        foreach w [dict get $c wires] {
            set f "wires\[$i\]"
            if {[catch {dict size $w}]} { fail $what $f "must be a dict {layer li|met1 net N path {{SLOT LEVEL ?v?} ..}}" }
            check_keys $what "$f." $w {layer net path}
            foreach k {layer net path} { if {![dict exists $w $k]} { fail $what "$f.$k" "missing" } }
            if {[dict get $w layer] ni {li met1 met2}} { fail $what "$f.layer" "unknown layer '[dict get $w layer]' (li, met1 or met2)" }
            if {[dict get $w net] ni $nets} { fail $what "$f.net" "'[dict get $w net]' is neither a pin nor a net on a diffusion" }
            set path [dict get $w path]
            if {[llength $path] < 2} { fail $what "$f.path" "needs two points at least" }
            set last {}
            foreach pt $path {
                lassign $pt s lv v
                # marks: v on met1 an mcon onto li1; v on met2 a via1 onto met1.
                set marks [dict get {li {} met1 {v} met2 {v}} [dict get $w layer]]
                if {[llength $pt] == 3 && $v ni $marks} { fail $what "$f.path" "point '$pt': a [dict get $w layer] point takes [expr {[llength $marks] ? "the marks $marks" : "no mark"}]" }
                if {[llength $pt] ni {2 3} || ![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "$f.path" "point '$pt' is not {SLOT LEVEL} inside the cell" }
                if {$lv ni $levels} { fail $what "$f.path" "unknown level '$lv' (one of $levels)" }
                if {[llength $last] && [lindex $last 0] != $s && [lindex $last 1] ne $lv} { fail $what "$f.path" "step '$last' to '$pt' is diagonal" }
                set last $pt
            }
            incr i
        }
    }
    if {[dict exists $c taps]} {
        foreach s [dict get $c taps] {
            if {![string is integer -strict $s] || $s < 1 || $s >= $maxslot} { fail $what "taps" "slot '$s' outside the cell" }
        }
    }
    return $c
}
