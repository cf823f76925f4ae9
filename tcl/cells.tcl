# The cell manifests. A cell is one folder cells/<cell>/ holding
#   layout.tcl       the symbolic description the retargeter paints (docs/cell-format.md)
#   schematic.spice  the hand-written schematic (LVS reference)
#   model.v          the behavioural Verilog model
#   manifest.tcl     what the cell is: its role, its kit counterparts, its stated ranges
# Everything that lists cells (Makefile, tests, Liberty, LEF, benches, the block flow) asks
# here, so that adding a cell is adding a folder. From the shell:
#   tclsh tcl/cells.tcl list ?ROLE ...?    cell names in folder order, all or of these roles
#   tclsh tcl/cells.tcl get CELL KEY ...    one manifest value (defaults filled in)
#   tclsh tcl/cells.tcl faults CELL         the cell's own faults (manifest faults), one a line
#   tclsh tcl/cells.tcl check               validates every manifest (exit 1 naming cell and field)
source [file join [file dirname [file normalize [info script]]] schema.tcl]
namespace eval ds::cells {
    variable ROOT [file normalize [file join [file dirname [info script]] ..]]
    variable files {layout.tcl schematic.spice model.v manifest.tcl}
    # logic: combinational cells with a model check; shifter: VDDL in, VPWR out; tie: constant
    # outputs (a DC test); tap: well and substrate ties (the one tap cell the checks place
    # cells between); fill: nothing but rails, wells and implants; seq: flip-flops, latches and
    # pulse generators (a clocked model check and Liberty timing checks; `ff`, `latch` or
    # `pulse` states which; `limits` states a dynamic cell's clock and pulse limits).
    variable roles {logic shifter tie tap fill seq}
    variable keys {role kit kit_pins vddl level_shifter dont_use ff latch pulse limits faults}
    # the sequential kinds: key -> {its pin keys, the one that is the clock}
    variable seq_kinds {ff {{clocked_on next_state clear} clocked_on} latch {{enable data_in} enable} pulse {{clock out} clock}}
    # limits: what a dynamic cell states and make check proves (bench/sequentials.tcl):
    #   hold_ns       every dynamic node holds a full clock phase this long (ss 100 C): a
    #                 clock of 50 % duty no slower than 1 / (2 hold_ns)
    #   min_pulse_ps  the shortest clock (enable) pulse that still captures, every corner
    #   pulse_ps      {MIN MAX}: a pulse generator's output pulse width at every corner
    #   pulse_margin  that width over its latch's shortest capturing pulse, at every corner
    variable limit_keys {hold_ns min_pulse_ps pulse_ps pulse_margin}
    # "every corner" of the limits: every corner of the Liberty views (tt, ss 100 C, ff -40 C)
    # and ss at -40 C, the weakest drive (sim/sim.tcl's corner table).
    variable limit_corners {tt ss ss_cold ff}
    variable kit_libs {hd hs}
}

# DS_CELLS_DIR points the tests at a folder of damaged manifests.
proc ds::cells::dir {} {
    variable ROOT
    expr {[info exists ::env(DS_CELLS_DIR)] ? $::env(DS_CELLS_DIR) : [file join $ROOT cells]}
}

# Every cell folder (one with a manifest), in name order.
proc ds::cells::names {} {
    lsort [lmap f [glob -nocomplain -directory [dir] */manifest.tcl] { file tail [file dirname $f] }]
}

proc ds::cells::path {cell what} {
    variable files
    set f [lsearch -inline -glob $files $what.*]
    if {$f eq ""} { error "drawshift: internal: no cell file kind '$what'" }
    file join [dir] $cell $f
}

# The validated manifest of CELL with defaults filled in.
proc ds::cells::manifest {cell} {
    variable files; variable roles; variable keys; variable kit_libs
    set what "$cell manifest"
    foreach f $files {
        if {![file readable [file join [dir] $cell $f]]} { ds::fail $what $f "cells/$cell/$f is missing" }
    }
    set m [ds::read_dict_file [path $cell manifest]]
    ds::check_keys $what "" $m $keys
    if {![dict exists $m role] || [dict get $m role] ni $roles} {
        ds::fail $what role "must be one of [join $roles {, }]"
    }
    set role [dict get $m role]
    set lay [ds::read_dict_file [path $cell layout]]
    if {![dict exists $lay name] || [dict get $lay name] ne $cell} {
        ds::fail $what name "layout.tcl names the cell '[expr {[dict exists $lay name] ? [dict get $lay name] : {}}]', its folder '$cell'"
    }
    set pins [dict get $lay pins]
    # kit: the kit's counterpart per kit library (hd, hs), for comparisons and the Liberty grid.
    set kit [expr {[dict exists $m kit] ? [dict get $m kit] : {}}]
    if {[catch {dict size $kit}]} { ds::fail $what kit "must be {hd CELL ?hs CELL?}" }
    ds::check_keys $what "kit." $kit $kit_libs
    dict for {lib k} $kit {
        if {![string match sky130_fd_sc_${lib}__* $k]} { ds::fail $what kit.$lib "'$k' is not a sky130_fd_sc_$lib cell" }
    }
    if {$role in {logic shifter tie seq} && ![dict exists $kit hd]} { ds::fail $what kit.hd "a $role cell names its hd counterpart" }
    # kit_pins: our pin -> the kit's name for it, where they differ.
    set kp [expr {[dict exists $m kit_pins] ? [dict get $m kit_pins] : {}}]
    if {[catch {dict size $kp}]} { ds::fail $what kit_pins "must be {OURPIN KITPIN ...}" }
    foreach p [dict keys $kp] { if {![dict exists $pins $p]} { ds::fail $what kit_pins.$p "not a pin of the cell" } }
    # vddl: the stated input supply range the checks prove, {nominal V min V}; only with a VDDL pin.
    if {[dict exists $pins VDDL] != [dict exists $m vddl]} {
        ds::fail $what vddl "a cell states a VDDL range if and only if it has a VDDL pin"
    }
    if {[dict exists $m vddl]} {
        set v [dict get $m vddl]
        if {[catch {dict size $v}]} { ds::fail $what vddl "must be {nominal V min V}" }
        ds::check_keys $what vddl. $v {nominal min}
        foreach k {nominal min} {
            if {![dict exists $v $k] || ![ds::is_num [dict get $v $k]] || [dict get $v $k] <= 0} { ds::fail $what vddl.$k "missing or not a voltage" }
        }
        if {[dict get $v min] > [dict get $v nominal]} { ds::fail $what vddl.min "above the nominal VDDL" }
    }
    # level_shifter: its Liberty attributes, {type LH lowpins {A ..}}; shifters only.
    if {($role eq "shifter") != [dict exists $m level_shifter]} {
        ds::fail $what level_shifter "a shifter, and only a shifter, states {type LH lowpins {..}}"
    }
    if {[dict exists $m level_shifter]} {
        set ls [dict get $m level_shifter]
        if {[catch {dict size $ls}]} { ds::fail $what level_shifter "must be {type LH lowpins {..}}" }
        ds::check_keys $what level_shifter. $ls {type lowpins}
        if {![dict exists $ls type] || [dict get $ls type] ni {LH HL}} { ds::fail $what level_shifter.type "LH or HL" }
        if {![dict exists $ls lowpins]} { ds::fail $what level_shifter.lowpins "missing" }
        foreach p [dict get $ls lowpins] {
            if {![dict exists $pins $p] || [dict get $pins $p use] ne "signal"} { ds::fail $what level_shifter.lowpins "'$p' is not a signal pin" }
        }
    }
    # ff: a flip-flop as Liberty's ff group states it, {clocked_on CLK next_state D ?clear !RB?}
    # (the clock rising, an active-low asynchronous clear); latch: a latch transparent while its
    # enable is high, {enable P data_in D}; pulse: a pulse generator, {clock CLK out P} (a high
    # pulse on each rising CLK). A seq cell states exactly one of them, and only a seq cell.
    variable seq_kinds
    set kinds [lmap k [dict keys $seq_kinds] { expr {[dict exists $m $k] ? $k : [continue]} }]
    if {($role eq "seq") != ([llength $kinds] == 1) || ($role ne "seq" && [llength $kinds])} {
        ds::fail $what ff "a seq cell, and only a seq cell, states one of ff {clocked_on .. next_state ..}, latch {enable .. data_in ..} or pulse {clock .. out ..}"
    }
    foreach kind $kinds {
        lassign [dict get $seq_kinds $kind] pkeys
        set ff [dict get $m $kind]
        if {[catch {dict size $ff}]} { ds::fail $what $kind "must be a dict of [join $pkeys {, }]" }
        ds::check_keys $what $kind. $ff $pkeys
        foreach k [lrange $pkeys 0 1] { if {![dict exists $ff $k]} { ds::fail $what $kind.$k "missing" } }
        dict for {k p} $ff {
            set p [string trimleft $p !]
            set dir [expr {$kind eq "pulse" && $k eq "out" ? "output" : "input"}]
            if {![dict exists $pins $p] || [dict get $pins $p dir] ne $dir} { ds::fail $what $kind.$k "'$p' is not an $dir pin" }
        }
        if {[dict exists $ff clear] && [string index [dict get $ff clear] 0] ne "!"} { ds::fail $what ff.clear "only an active-low clear (!PIN) is supported" }
    }
    # limits: a dynamic cell's stated clock and pulse limits (seq cells only).
    if {[dict exists $m limits]} {
        variable limit_keys
        if {$role ne "seq"} { ds::fail $what limits "only a seq cell states limits" }
        set lim [dict get $m limits]
        if {[catch {dict size $lim}]} { ds::fail $what limits "must be a dict of [join $limit_keys {, }]" }
        ds::check_keys $what limits. $lim $limit_keys
        dict for {k v} $lim {
            set n [expr {$k eq "pulse_ps" ? 2 : 1}]
            if {[llength $v] != $n || [lsearch -not -regexp $v {^[0-9]+(\.[0-9]+)?$}] >= 0 || [tcl::mathfunc::min {*}$v] <= 0} { ds::fail $what limits.$k "[expr {$n == 2 ? {two positive numbers {MIN MAX}} : {a positive number}}]" }
        }
        if {[dict exists $lim pulse_ps] && [lindex [dict get $lim pulse_ps] 0] > [lindex [dict get $lim pulse_ps] 1]} { ds::fail $what limits.pulse_ps "MIN above MAX" }
    }
    # faults: the cell's own damaged copies that make check must see caught, each {sim PROC}
    # (a description fault of checks/faults.tcl, caught by the model check), {lvs_layout PROC}
    # (caught by LVS) or {lvs_schematic NET1 NET2} (two nets swapped in the schematic, by LVS).
    set fl [expr {[dict exists $m faults] ? [dict get $m faults] : {}}]
    if {[catch {llength $fl}]} { ds::fail $what faults "must be a list of {sim PROC} {lvs_layout PROC} {lvs_schematic NET1 NET2}" }
    variable ROOT
    set fsrc [readfile [file join $ROOT checks faults.tcl]]
    set sch [readfile [path $cell schematic]]
    foreach f $fl {
        switch -- [lindex $f 0] {
            sim - lvs_layout {
                if {[llength $f] != 2 || [string first "\nproc ds::fault::[lindex $f 1] \{c t\}" $fsrc] < 0} {
                    ds::fail $what faults "'$f': no description fault ds::fault::[lindex $f 1] in checks/faults.tcl"
                }
            }
            lvs_schematic {
                if {[llength $f] != 3} { ds::fail $what faults "'$f': give two nets" }
                foreach n [lrange $f 1 2] {
                    if {![regexp [string cat {\s} $n {(\s|$)}] $sch]} { ds::fail $what faults "'$f': no net $n in the schematic" }
                }
            }
            default { ds::fail $what faults "'$f': the check is sim, lvs_layout or lvs_schematic" }
        }
    }
    dict set m faults $fl
    # dont_use: 1 keeps the cell out of synthesis and repair in the block flow.
    if {![dict exists $m dont_use]} { dict set m dont_use 0 }
    if {[dict get $m dont_use] ni {0 1}} { ds::fail $what dont_use "0 or 1" }
    dict set m kit $kit
    dict set m kit_pins $kp
    return $m
}

proc ds::cells::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }

# Cells of the given roles (all cells without roles), in name order.
proc ds::cells::list_cells {args} {
    variable roles
    foreach r $args { if {$r ni $roles} { error "drawshift: unknown role '$r' (roles: [join $roles {, }])" {} DRAWSHIFT } }
    set out {}
    foreach c [names] {
        if {![llength $args] || [dict get [manifest $c] role] in $args} { lappend out $c }
    }
    return $out
}

# A seq cell's kind (ff, latch or pulse) and its clock pin (clocked_on, enable or clock).
proc ds::cells::seq_kind {cell} {
    variable seq_kinds
    set m [manifest $cell]
    foreach k [dict keys $seq_kinds] { if {[dict exists $m $k]} { return $k } }
    error "drawshift: cells: $cell is not a sequential cell" {} DRAWSHIFT
}
proc ds::cells::clock {cell} {
    variable seq_kinds
    set k [seq_kind $cell]
    dict get [manifest $cell] $k [lindex [dict get $seq_kinds $k] 1]
}
# Its data input (a pulse generator: its clock) and its output pin.
proc ds::cells::data {cell} {
    set k [seq_kind $cell]
    dict get [manifest $cell] $k [dict get {ff next_state latch data_in pulse clock} $k]
}
proc ds::cells::out {cell} {
    set m [manifest $cell]
    if {[dict exists $m pulse]} { return [dict get $m pulse out] }
    set o [dict keys [dict filter [dict get [ds::read_dict_file [path $cell layout]] pins] script {p a} { expr {[dict get $a dir] eq "output"} }]]
    if {[llength $o] != 1} { error "drawshift: cells: $cell has outputs '$o', not one" {} DRAWSHIFT }
    return $o
}

# The one tap cell.
proc ds::cells::tap {} {
    set t [list_cells tap]
    if {[llength $t] != 1} { error "drawshift: cells: want exactly one tap cell, have '$t'" {} DRAWSHIFT }
    return $t
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            list  { puts [ds::cells::list_cells {*}[lrange $argv 1 end]] }
            get   {
                set c [lindex $argv 1]; set m [ds::cells::manifest $c]
                if {![dict exists $m {*}[lrange $argv 2 end]]} { ds::fail "$c manifest" [join [lrange $argv 2 end] .] "not stated" }
                puts [dict get $m {*}[lrange $argv 2 end]]
            }
            file  { puts [ds::cells::path [lindex $argv 1] [lindex $argv 2]] }
            faults { foreach f [dict get [ds::cells::manifest [lindex $argv 1]] faults] { puts $f } }
            tap   { puts [ds::cells::tap] }
            clock { puts [ds::cells::clock [lindex $argv 1]] }
            kind  { puts [ds::cells::seq_kind [lindex $argv 1]] }
            data  { puts [ds::cells::data [lindex $argv 1]] }
            out   { puts [ds::cells::out [lindex $argv 1]] }
            check { foreach c [ds::cells::names] { ds::cells::manifest $c }; ds::cells::tap; puts "manifests: [llength [ds::cells::names]] cells valid" }
            default { error "usage: tclsh tcl/cells.tcl list ?ROLE..?|get CELL KEY..|file CELL KIND|faults CELL|tap|clock CELL|kind CELL|data CELL|out CELL|check" }
        }
    } err]} { puts stderr $err; exit 1 }
}
