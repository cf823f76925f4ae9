#!/usr/bin/env tclsh
# liberty_sta.tcl -- OpenSTA reads a Liberty file cleanly and times a path through each cell.
#
#   tclsh checks/liberty_sta.tcl LIBFILE OUTDIR
#
# Writes OUTDIR/top.v (one instance of every cell of the file, each input from its own primary
# input, each output to its own primary output) and OUTDIR/sta.tcl (read_liberty, read_verilog,
# link_design, a virtual clock with input/output delays, report_checks -through every output
# pin of a cell that has timing arcs), runs `sta` and parses its log.
# Fails on: any "Error" or "Warning" line of sta (no warning is waived), a missing end mark, a
# cell of the file not linked, or a cell with arcs whose path is not reported with a positive
# delay of that cell. An output whose function uses inputs must have such a path even if the
# file has no arc for it. Cells without inputs (the tie cell) are linked only.
# A flip-flop (an ff group) is timed flop to flop: two instances on one clock, the first's Q
# driving the second's D; the path must show the first's clock-to-Q delay and the second's
# library setup time (and, for the shortest path, its hold time); a clear pin is driven from an
# input and must show the library recovery and removal times. A latch (a latch group: the pulsed
# latches) is timed the same way, latch to latch on one enable clock: its enable-to-Q arc and
# the second's library setup and hold times (against the enable's fall).
# The paths run at 0.05 ns input slews and 5 fF loads, well inside every pin's limits: a
# max_transition or max_capacitance violation STA reports on them (report_check_types -max_slew
# -max_capacitance -violators) fails the check (a limit written too small, as a min for max).
source [file join [file dirname [file normalize [info script]]] .. views liberty common.tcl]
proc die {msg} { puts "STA: ERROR $msg"; exit 2 }
if {[llength $argv] != 2} { die "usage: liberty_sta.tcl LIBFILE OUTDIR" }
lassign $argv LIB OUT
if {![file readable $LIB]} { die "cannot read $LIB" }
if {[auto_execok sta] eq ""} { die "sta not in PATH" }
if {[catch {lc::lib_parse [sim::readfile $LIB]} G]} { die "$LIB: $G" }
set libname [lc::g_args $G]
file mkdir $OUT
set OUT [file normalize $OUT]
foreach f {top.v sta.tcl sta.log} { file delete -force [file join $OUT $f] }

set ports {}; set body {}; set want {}; set flops {}
set k 0
foreach cell [lc::g_kids $G cell] {
    set c [lc::g_args $cell]
    set ff [lc::g_kids $cell ff]; set isl 0
    if {![llength $ff] && [llength [lc::g_kids $cell latch]]} { set ff [lc::g_kids $cell latch]; set isl 1 }
    if {[llength $ff]} {
        set ff [lindex $ff 0]
        set ck [lc::g_attr $ff [expr {$isl ? "enable" : "clocked_on"}]]; set dp [lc::g_attr $ff [expr {$isl ? "data_in" : "next_state"}]]
        set clr [string trimleft [lc::g_attr $ff clear] !]
        set qs [lmap pin [lc::g_kids $cell pin] { if {[lc::g_attr $pin direction] ne "output"} continue; lc::g_args $pin }]
        if {[llength $qs] != 1} { die "$c: a flip-flop with [llength $qs] outputs" }
        set qp [lindex $qs 0]
        lappend ports "input clk$k" "input d$k" "output q$k"
        set ca ".$ck\(clk$k\), .$dp\(d$k\), .$qp\(m$k\)"; set cb ".$ck\(clk$k\), .$dp\(m$k\), .$qp\(q$k\)"
        if {$clr ne ""} { lappend ports "input r$k"; append ca ", .$clr\(r$k\)"; append cb ", .$clr\(r$k\)" }
        lappend body "  wire m$k;" "  $c a$k ($ca);" "  $c b$k ($cb);"
        dict set flops $k [list $c $ck $dp $qp $clr]
        incr k
        continue
    }
    set conns {}
    set outs {}
    set ins [lmap pin [lc::g_kids $cell pin] { if {[lc::g_attr $pin direction] ne "input"} continue; lc::g_args $pin }]
    foreach pin [lc::g_kids $cell pin] {
        set p [lc::g_args $pin]
        set net n${k}_$p
        switch [lc::g_attr $pin direction] {
            input  { lappend ports "input $net" }
            output {
                lappend ports "output $net"
                # an output that is a function of inputs must have arcs and a path
                set fin [lmap x [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [lc::g_attr $pin function]] { if {$x ni $ins} continue; set x }]
                if {[llength [lc::g_kids $pin timing]] || [llength $fin]} { lappend outs $p }
            }
            default { die "$c: pin $p has direction '[lc::g_attr $pin direction]'" }
        }
        lappend conns ".$p\($net\)"
    }
    lappend body "  $c u$k ([join $conns {, }]);"
    dict set want u$k [list $c $outs]
    incr k
}
if {!$k} { die "no cells in $LIB" }
set v "module top ([join [lmap p $ports { lindex $p 1 }] {, }]);\n"
foreach p $ports { append v "  $p;\n" }
append v "[join $body \n]\nendmodule\n"
sim::writefile [file join $OUT top.v] $v

set s {}
lappend s "read_liberty [file normalize $LIB]" "read_verilog [file join $OUT top.v]" "link_design top"
dict for {k f} $flops { lappend s "create_clock -name clk$k -period 10 \[get_ports clk$k\]" }
lappend s "create_clock -name vclk -period 10" "set_input_delay 0 -clock vclk \[all_inputs -no_clocks\]"
lappend s "set_output_delay 0 -clock vclk \[all_outputs\]" "set_input_transition 0.05 \[all_inputs\]" "set_load 0.005 \[all_outputs\]"
# every instance linked to its Liberty cell
lappend s "foreach i \[get_cells *\] { puts \"LINKED \[get_full_name \$i\] \[get_property \[get_lib_cells -of_objects \$i\] name\]\" }"
dict for {inst d} $want {
    lassign $d c outs
    foreach o $outs {
        lappend s "puts \"PATH_BEGIN $inst/$o\"" "report_checks -through $inst/$o -format full -digits 4" "puts \"PATH_END $inst/$o\""
    }
}
dict for {k f} $flops {
    lassign $f c ck dp qp clr
    foreach {tag args} [list setup "-from a$k/$ck -to b$k/$dp" hold "-path_delay min -from a$k/$ck -to b$k/$dp"] {
        lappend s "puts \"FLOP_BEGIN $k $tag\"" "report_checks $args -format full -digits 4" "puts \"FLOP_END $k $tag\""
    }
    if {$clr ne ""} {
        foreach {tag args} [list recovery "-to b$k/$clr" removal "-path_delay min -to b$k/$clr"] {
            lappend s "puts \"FLOP_BEGIN $k $tag\"" "report_checks $args -format full -digits 4" "puts \"FLOP_END $k $tag\""
        }
    }
}
lappend s "puts LIMITS_BEGIN" "report_check_types -max_slew -max_capacitance -violators" "puts LIMITS_END"
lappend s "puts STA_CHECK_DONE"
sim::writefile [file join $OUT sta.tcl] "[join $s \n]\n"
set fail [catch {exec sta -no_init -no_splash -exit [file join $OUT sta.tcl] > [file join $OUT sta.log] 2>@1} err]
set log [sim::readfile [file join $OUT sta.log]]
set bad {}
if {$fail} { lappend bad "sta exit: $err" }
foreach l [split $log "\n"] {
    if {[regexp -nocase {\m(error|warning)\M} $l]} { lappend bad [string trim $l] }
}
if {[string first STA_CHECK_DONE $log] < 0} { lappend bad "sta did not reach the end of its script" }
set a [string first "LIMITS_BEGIN\n" $log]; set b [string first "LIMITS_END" $log]
foreach l [split [string range $log $a $b] \n] {
    if {[string match *VIOLATED* $l]} { lappend bad "limit violated: [regsub -all {\s+} [string trim $l] { }]" }
}
set linked {}
foreach {- i c} [regexp -all -inline -line {^LINKED (\S+) (\S+)$} $log] { dict set linked $i $c }
set npath 0
dict for {inst d} $want {
    lassign $d c outs
    if {![dict exists $linked $inst] || [dict get $linked $inst] ne $c} { lappend bad "$inst ($c) not linked"; continue }
    foreach o $outs {
        set a [string first "PATH_BEGIN $inst/$o\n" $log]; set b [string first "PATH_END $inst/$o" $log]
        set rep [string range $log $a $b]
        # the line of the cell's own arc: "<delay> <time> ^/v $inst/$o ($c)"
        if {$a < 0 || $b < 0 || ![regexp -line "^\\s*(\[-0-9.\]+)\\s+\[-0-9.\]+\\s+\[\\^v\]\\s+$inst/$o \\($c\\)" $rep -> dl]} {
            lappend bad "no path through $inst/$o ($c)"; continue
        }
        if {$dl <= 0} { lappend bad "delay of $c $inst/$o is $dl"; continue }
        if {![regexp {data arrival time} $rep]} { lappend bad "no arrival time for $inst/$o"; continue }
        incr npath
        puts "  $c: path through $inst/$o, cell delay $dl ns"
    }
}
dict for {k f} $flops {
    lassign $f c ck dp qp clr
    if {![dict exists $linked a$k] || [dict get $linked a$k] ne $c} { lappend bad "a$k ($c) not linked"; continue }
    foreach tag [expr {$clr eq "" ? {setup hold} : {setup hold recovery removal}}] {
        set a [string first "FLOP_BEGIN $k $tag\n" $log]; set b [string first "FLOP_END $k $tag" $log]
        set rep [string range $log $a $b]
        if {$a < 0 || $b < 0 || ![regexp -line "^\\s*(\[-0-9.\]+)\\s+\[-0-9.\]+\\s+library $tag time" $rep -> t]} {
            lappend bad "$c: no flop-to-flop $tag check (library $tag time)"; continue
        }
        if {$tag in {setup hold} && ![regexp -line "^\\s*(\[-0-9.\]+)\\s+\[-0-9.\]+\\s+\[\\^v\]\\s+a$k/$qp \\($c\\)" $rep -> dq]} {
            lappend bad "$c: the $tag path does not start with a$k/$qp's clock-to-Q delay"; continue
        }
        if {$tag in {setup hold} && $dq <= 0} { lappend bad "$c: clock-to-Q delay $dq"; continue }
        incr npath
        puts "  $c: flop to flop, $tag: library $tag time $t ns[expr {$tag in {setup hold} ? ", clock to Q $dq ns" : ""}]"
    }
}
if {[llength $bad]} {
    foreach b [lrange $bad 0 9] { puts "  $b" }
    puts "STA $libname: FAIL ([llength $bad] problems; log $OUT/sta.log)"
    exit 1
}
if {!$npath} { puts "STA $libname: FAIL (no path reported)"; exit 1 }
puts "STA $libname: OK ($k cells linked, $npath paths through cells, no warnings)"
exit 0
