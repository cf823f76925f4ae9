# The two-supply test block ds_dual, generated from the cell manifests (so that a new cell
# joins it with no edit here):   tclsh flow/design/dual.tcl PREFIX OUT.v ?LIBERTY?
# It holds one instance or more of every row cell of the library (the tap and the fills are
# placed by the flow, the tie by synthesis):
#   ds_dual_lo (the VDDL domain): an 8-bit adder s = a + b + ci (Yosys/abc maps it onto our
#       gates) and one instance of every logic cell, its inputs from x;
#   its N outputs (the sum and the cells' outputs folded onto N bits by XOR) each cross into
#       the VPWR domain through a level shifter: every shifter cell in one pair of crossings
#       (ls_<k>, in the top module; flow/domains.tcl stands each pair in one column of the two
#       rows above the VDDL band, fed VDDL by one met2 stub);
#   ds_dual_hi (the VPWR domain): one instance of every sequential cell on the shifted signals
#       (a flip-flop clocked by clk, its clear on rst_n; a pulse generator on clk; a latch
#       enabled by the pulse generator's pulse), a 4-bit register ring that Yosys maps onto the
#       plain flip-flop (flop-to-flop paths), the outputs XOR-folded onto q, and two tie
#       outputs. The clock tree is built from our clkbuf cells by CTS.
# Only the router's no-access list (flow/platform.tcl) keeps a cell out (dont_use keeps a cell
# from synthesis, not from an instance); such a cell is named on the "left out" line.
# Prints "dual: cells C1 C2 ..." (every cell the netlist instantiates, without prefix).
source [file join [file dirname [file normalize [info script]]] .. platform.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. sim sim.tcl]
lassign $argv P out lib
if {$out eq ""} { puts stderr "usage: tclsh flow/design/dual.tcl PREFIX OUT.v ?LIBERTY?"; exit 2 }
set R [platform::roles $P]
set strip {{P l} { lmap c $l { string range $c [string length $P] end } }}
set noap [apply $strip $P [dict get $R no_access]]
set skip $noap
# With LIBERTY, only cells it holds (a cell folder newer than the committed views joins when
# they are regenerated).
set nolib {}
if {$lib ne ""} {
    set have [lmap {- c} [regexp -all -inline {\n\s*cell \(\"?([^\")]+)\"?\)} [sim::readfile $lib]] { set c }]
    foreach c [ds::cells::names] {
        if {[dict get [ds::cells::manifest $c] role] in {tap fill}} continue
        if {"$P$c" ni $have} { lappend skip $c; lappend nolib $c }
    }
}
set pick {{role} { lmap c [ds::cells::list_cells $role] { expr {$c in $::skip ? [continue] : $c} } }}
set logic    [apply $pick logic]
set shifters [apply $pick shifter]
set seqs     [apply $pick seq]
if {![llength $shifters]} { puts stderr "dual: no level shifter the flow may use"; exit 1 }
# The register ring's flip-flop: a plain one (no clear) synthesis may pick.
set ff ""
foreach c $seqs {
    set m [ds::cells::manifest $c]
    if {[ds::cells::seq_kind $c] eq "ff" && ![dict exists $m ff clear] && ![dict get $m dont_use]} { set ff $c; break }
}
# The crossings' drivers: the strongest buffer (buf_<n>, the largest n).
set obuf [lindex [lsort -dictionary [lsearch -all -inline -glob $logic buf_*]] end]
proc ports {c} { sim::verilog_ports [sim::verilog_module [ds::cells::path $c model] $c] }

# Every logic cell once, inputs from x (taken in turn), each output a bit of y.
set NX 6
set inst {}; set ny 0; set k 0
foreach c $logic {
    lassign [ports $c] ins outs
    set conn {}
    foreach p $ins { lappend conn ".$p\(x\[[expr {$k % $NX}]\])"; incr k }
    foreach p $outs { lappend conn ".$p\(y\[$ny\])"; incr ny }
    lappend inst "    $P$c c_$c ([join $conn {, }]);"
}
set NS 9                              ;# adder sum bits
set N [expr {2 * [llength $shifters]}] ;# crossings: one pair per shifter cell
set N [expr {max($N, 8)}]
# Bit k of {y, s} goes to crossing k mod N.
set fold {}
for {set i 0} {$i < $N} {incr i} { dict set fold $i {} }
for {set k 0} {$k < $NS + $ny} {incr k} {
    dict lappend fold [expr {$k % $N}] [expr {$k < $NS ? "s\[$k\]" : "y\[[expr {$k - $NS}]\]"}]
}

# Every sequential cell once in the VPWR domain, data from d (taken in turn). A latch is enabled
# by a pulse generator of its own (a pulse generator states its pulse driving one latch): the
# first latch by the pulse cell's own instance, the others by further instances of it.
set hinst {}; set nz 0; set k 0; set clear 0; set pulses {}
set bykind {ff {} latch {} pulse {}}
foreach c $seqs { dict lappend bykind [ds::cells::seq_kind $c] $c }
set pg [lindex [dict get $bykind pulse] 0]
# seq_inst CELL NAME CLOCKNET ?OUTNET?: one instance; OUTNET takes the pulse output, else z.
proc seq_inst {c name cknet {outnet ""}} {
    global P N ff k nz clear hinst
    set m [ds::cells::manifest $c]; set kind [ds::cells::seq_kind $c]
    lassign [ports $c] ins outs
    set conn {}
    foreach p $ins {
        if {$p eq [ds::cells::clock $c]} {
            set net $cknet
        } elseif {$kind eq "ff" && [dict exists $m ff clear] && $p eq [string trimleft [dict get $m ff clear] !]} {
            # the clear from rst_n through a register of the plain flip-flop, if there is one
            # (a reset released in step with the clock: recovery and removal flop to flop)
            set net [expr {$ff ne "" ? "rst_q" : "rst_n"}]; set clear 1
        } else {
            set net "d\[[expr {$k % $N}]\]"; incr k
        }
        lappend conn ".$p\($net\)"
    }
    foreach p $outs {
        if {$outnet ne "" && $p eq [ds::cells::out $c]} {
            lappend conn ".$p\($outnet\)"
        } else {
            lappend conn ".$p\(z\[$nz\])"; incr nz
        }
    }
    lappend hinst "    $P$c $name ([join $conn {, }]);"
}
set j 0
foreach c [dict get $bykind latch] {
    set en clk
    if {$pg ne ""} {
        set en pulse_$j; lappend pulses $en
        seq_inst $pg [expr {$j == 0 ? "s_$pg" : "pg_$c"}] clk $en
    }
    seq_inst $c s_$c $en
    incr j
}
foreach c [dict get $bykind pulse] { if {$c ne $pg || $j == 0} { seq_inst $c s_$c clk } }
foreach c [dict get $bykind ff] { seq_inst $c s_$c clk }
set order [concat [dict get $bykind pulse] [dict get $bykind latch] [dict get $bykind ff]]
set clocked [expr {[llength $order] > 0 || $ff ne ""}]
set RW 4    ;# the register ring's width

set f [open $out w]
puts $f "// ds_dual, written by flow/design/dual.tcl $P (do not edit): $N crossings, [llength $logic] logic cells"
puts $f "// in the VDDL domain, shifters [join $shifters {, }]; sequential [join $order {, }]; register flip-flop [expr {$ff eq "" ? "none" : $ff}]."
puts $f "module ds_dual_lo (input \[7:0\] a, input \[7:0\] b, input ci, input \[[expr {$NX - 1}]:0\] x,"
puts $f "                   output \[[expr {$N - 1}]:0\] o);"
puts $f "    wire \[[expr {$NS - 1}]:0\] s = a + b + ci;"
puts $f "    wire \[[expr {$ny - 1}]:0\] y;"
if {$obuf ne ""} {
    # Each crossing leaves through the strongest buffer: the shifters stand in one row across
    # the die, far from most of the band (a weak gate at 1.20 V broke the shifters' input slew).
    puts $f "    wire \[[expr {$N - 1}]:0\] ob;"
    dict for {i terms} $fold { puts $f "    assign ob\[$i\] = [join $terms { ^ }];" }
    for {set i 0} {$i < $N} {incr i} { puts $f "    $P$obuf ob_$i (.A(ob\[$i\]), .X(o\[$i\]));" }
} else {
    dict for {i terms} $fold { puts $f "    assign o\[$i\] = [join $terms { ^ }];" }
}
puts $f [join $inst \n]
puts $f "endmodule"
puts $f ""
set hports "[expr {$clocked ? "input clk, " : ""}][expr {$clear ? "input rst_n, " : ""}]"
puts $f "module ds_dual_hi (${hports}input \[[expr {$N - 1}]:0\] d, output \[[expr {$N - 1}]:0\] q, output \[1:0\] k);"
# q: the shifted bits mixed (every crossing observed), the sequential outputs and the ring folded in.
set qf {}
for {set i 0} {$i < $N} {incr i} { dict set qf $i [list "d\[$i\]" "d\[[expr {($i + 1) % $N}]\]"] }
if {$nz} {
    puts $f "    wire \[[expr {$nz - 1}]:0\] z;"
    if {[llength $pulses]} { puts $f "    wire [join $pulses {, }];" }
    puts $f [join $hinst \n]
    for {set i 0} {$i < $nz} {incr i} { dict lappend qf [expr {$i % $N}] "z\[$i\]" }
}
if {$ff ne "" && $clear} {
    # taken on the falling edge: rst_n, launched at the rising edge at the block's edge,
    # then holds half a period past the capture (no hold race with the clock tree's latency)
    puts $f "    reg rst_q;"
    puts $f "    always @(negedge clk) rst_q <= rst_n;"
}
if {$ff ne ""} {
    puts $f "    reg \[[expr {$RW - 1}]:0\] r0, r1, r2;"
    puts $f "    always @(posedge clk) begin"
    puts $f "        r0 <= d\[[expr {$RW - 1}]:0\] ^ d\[[expr {2 * $RW - 1}]:$RW\] ^ {r2\[0\], r2\[[expr {$RW - 1}]:1\]};"
    puts $f "        r1 <= r0;"
    puts $f "        r2 <= r1 ^ r0;"
    puts $f "    end"
    for {set i 0} {$i < $RW} {incr i} { dict lappend qf [expr {($N - 1 - $i) % $N}] "r2\[$i\]" }
}
dict for {i terms} $qf { puts $f "    assign q\[$i\] = [join $terms { ^ }];" }
puts $f "    assign k = 2'b10;"
puts $f "endmodule"
puts $f ""
set tports "[expr {$clocked ? "input clk, " : ""}][expr {$clear ? "input rst_n, " : ""}]"
puts $f "module ds_dual (${tports}input \[7:0\] a, input \[7:0\] b, input ci, input \[[expr {$NX - 1}]:0\] x,"
puts $f "                output \[[expr {$N - 1}]:0\] q, output \[1:0\] k);"
puts $f "    wire \[[expr {$N - 1}]:0\] lo_out, hi_in;"
puts $f "    ds_dual_lo lo (.a(a), .b(b), .ci(ci), .x(x), .o(lo_out));"
for {set i 0} {$i < $N} {incr i} {
    set c [lindex $shifters [expr {($i / 2) % [llength $shifters]}]]
    puts $f "    $P$c ls_$i (.A(lo_out\[$i\]), .X(hi_in\[$i\]));"
}
puts $f "    ds_dual_hi hi ([expr {$clocked ? ".clk(clk), " : ""}][expr {$clear ? ".rst_n(rst_n), " : ""}].d(hi_in), .q(q), .k(k));"
puts $f "endmodule"
close $f
if {[llength $noap]} { puts "dual: left out (flow/platform.tcl no_access): [join $noap { }]" }
if {[llength $nolib]} { puts "dual: left out (not in $lib yet): [join $nolib { }]" }
puts "dual: $out: $N crossings, [llength $logic] logic cells, [llength $shifters] shifters, [llength $order] sequential, register flip-flop [expr {$ff eq "" ? "none" : $ff}]"
puts "dual: cells [join [lsort -unique [concat $logic $shifters $order [expr {$ff eq "" ? {} : $ff}]]] { }]"
