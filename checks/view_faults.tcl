#!/usr/bin/env tclsh
# view_faults.tcl -- damaged copies of a cell's views for the LVS and port-order faults (issue 31),
# made at test time from the clean view; each stops (exit 2) if the damage would change nothing.
#   tclsh checks/view_faults.tcl ports   IN.spice OUT.spice SUBCKT P1 P2
#       P1 and P2 exchanged on the .subckt line of SUBCKT only (the devices keep their nets).
#   tclsh checks/view_faults.tcl scale   IN.spice OUT.spice DEVICE PARAM FACTOR
#       PARAM (w or l) of DEVICE times FACTOR, and of every device netgen merges with it in
#       parallel (same model, gate and bulk, the same two other nets; a resistor: the same two
#       nets), so that the device netgen compares changes by FACTOR and not by FACTOR / fingers.
#   tclsh checks/view_faults.tcl lef_pins IN.lef OUT.lef MACRO P1 P2
#       the PIN blocks of P1 and P2 of MACRO exchanged (their order in the LEF).
#   tclsh checks/view_faults.tcl verilog IN.v OUT.v MODULE P1 P2
#       P1 and P2 exchanged in MODULE's port list (declarations included), the body kept.
# Prints one line saying what it changed.
proc die {msg} { puts stderr "view_faults: $msg"; exit 2 }
proc readf {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc writef {f s} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $s; close $h }
# a whole-word exchange of A and B in TEXT
proc swap_words {text a b} {
    string map [list @@A@@ $b @@B@@ $a] [regsub -all "\\m$b\\M" [regsub -all "\\m$a\\M" $text @@A@@] @@B@@]
}

lassign $argv kind in out
if {[llength $argv] < 6} { die "usage: see the head of [info script]" }
set text [readf $in]
switch -- $kind {
    ports {
        lassign [lrange $argv 3 end] sub a b
        set lines [split $text "\n"]
        set i [lsearch -regexp -nocase $lines "^\\.subckt\\s+${sub}(\\s|$)"]
        if {$i < 0} { die "no .subckt $sub in $in" }
        set l [lindex $lines $i]
        if {![regexp "\\s${a}(\\s|$)" $l] || ![regexp "\\s${b}(\\s|$)" $l]} { die "$a or $b not a port of $sub on '$l'" }
        lset lines $i [swap_words $l $a $b]
        set r [join $lines "\n"]
        puts "ports $a and $b of $sub exchanged on its .subckt line: [lindex $lines $i]"
    }
    scale {
        lassign [lrange $argv 3 end] dev par f
        if {$par ni {w l} || ![string is double -strict $f]} { die "scale: PARAM w or l, FACTOR a number" }
        # device name -> {line-index nets model}
        set lines [split $text "\n"]
        set devs {}
        set k 0
        foreach l $lines {
            set w [regexp -all -inline {\S+} $l]
            if {[regexp -nocase {^[xmr]} [lindex $w 0]]} {
                set pos [lmap t [lrange $w 1 end] { if {[string first = $t] >= 0} break; set t }]
                dict set devs [string tolower [lindex $w 0]] [list $k [lrange $pos 0 end-1] [lindex $pos end]]
            }
            incr k
        }
        if {![dict exists $devs [string tolower $dev]]} { die "no device $dev in $in" }
        # the key netgen merges parallel devices by
        proc pkey {nets model} {
            switch [llength $nets] {
                4 { lassign $nets d g s b; list $model $g $b [lsort [list $d $s]] }
                2 { list $model [lsort $nets] }
                default { return "" }
            }
        }
        lassign [dict get $devs [string tolower $dev]] - nets model
        set key [pkey $nets $model]
        set done {}
        dict for {name d} $devs {
            lassign $d k n m
            if {!($name eq [string tolower $dev] || ($key ne "" && [pkey $n $m] eq $key))} continue
            set l [lindex $lines $k]
            if {![regexp -nocase "(^|\\s)$par=(\[-+0-9.eE\]+)(\[a-zA-Z\]*)" $l -> - v unit]} { die "$name has no $par= on '$l'" }
            set nv [format %.6g [expr {$v * $f}]]
            lset lines $k [regsub -nocase "(^|\\s)$par=\[-+0-9.eE\]+" $l "\\1$par=$nv"]
            lappend done "[lindex [regexp -inline {\S+} $l] 0] $par=$v$unit -> $nv$unit"
        }
        set r [join $lines "\n"]
        puts "scaled by $f: [join $done {; }]"
    }
    lef_pins {
        lassign [lrange $argv 3 end] mac a b
        # MACRO's text, cut into: before its first PIN, PIN blocks, after its last PIN
        if {![regexp -indices -line "^MACRO $mac\\s*$" $text m0]} { die "no MACRO $mac in $in" }
        if {![regexp -indices -line -start [lindex $m0 1] "^END $mac\\s*$" $text m1]} { die "no END $mac" }
        set body [string range $text [lindex $m0 1]+1 [lindex $m1 0]-1]
        set blocks {}
        foreach {all name} [regexp -all -inline -line {^\s*PIN (\S+)\s*\n(?:.*\n)*?\s*END \1\s*\n} $body] {
            dict set blocks $name $all
        }
        if {![dict exists $blocks $a] || ![dict exists $blocks $b]} { die "no PIN $a or $b in MACRO $mac" }
        set nb [string map [list [dict get $blocks $a] @@A@@ [dict get $blocks $b] @@B@@] $body]
        set nb [string map [list @@A@@ [dict get $blocks $b] @@B@@ [dict get $blocks $a]] $nb]
        set r [string cat [string range $text 0 [lindex $m0 1]] $nb [string range $text [lindex $m1 0] end]]
        puts "PIN blocks $a and $b of MACRO $mac exchanged"
    }
    verilog {
        lassign [lrange $argv 3 end] mod a b
        # (Tcl's regexps take their greediness from the first quantifier: the header's end is
        # found by string search, the first ')' after 'module MOD (')
        if {![regexp -indices "\\mmodule\\s+$mod\\s*\\(" $text hm]} { die "no module $mod header in $in" }
        set h0 [expr {[lindex $hm 1] + 1}]
        set h1 [expr {[string first ")" $text $h0] - 1}]
        if {$h1 < $h0} { die "module $mod: no end of its port list" }
        set ports [string range $text $h0 $h1]
        if {![regexp "\\m$a\\M" $ports] || ![regexp "\\m$b\\M" $ports]} { die "$a or $b not in the port list of $mod" }
        set r [string cat [string range $text 0 $h0-1] [swap_words $ports $a $b] [string range $text $h1+1 end]]
        puts "ports $a and $b exchanged in the port list of module $mod"
    }
    default { die "unknown kind '$kind'" }
}
if {$r eq $text} { die "$kind: the damage changed nothing" }
writef $out $r
