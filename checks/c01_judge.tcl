#!/usr/bin/env tclsh
# c01_judge.tcl TEMPLATE DECK PREFIX DECK_OUT UNMET.md CELL...: case c-01's counts of one deck
# (DECK_OUT: the output of checks/drc_magic.sh or checks/drc_klayout.sh on the arrangements
# <PREFIX>c01_<CELL>, checks/case_c01.sh) against the listed misses of UNMET.md.
# The list: in the row of reports/unmet.md whose command column names checks/case_c01.sh, one
# `c-01 TEMPLATE: CELL M/K, CELL M/K, ...` per template (M Magic's count, K KLayout's). A cell:
#   0 errors, not listed                    ok
#   N errors, listed with N for this deck   a listed miss: a MISS line with its counts and rules
#   N errors, not listed or with another    FAIL (unlisted, or the row's count is stale)
#   0 errors, listed with a count           FAIL (clean: the row must lose it)
# A listed cell that was not checked, a list that does not parse or a list not in such a row
# fails too (a cell listed that is no cell folder too). Prints a line per cell and "C01 T DECK: PASS|FAIL (...)"; exits 0 only on PASS.
lassign $argv t deck p outf unmet
set cells [lrange $argv 5 end]
set tag "C01 $t $deck"
proc done {ok msg} { global tag; puts "$tag: [expr {$ok ? "PASS" : "FAIL"}] ($msg)"; exit [expr {!$ok}] }
proc slurp {f} { if {[catch {open $f} h]} { done 0 "cannot read $f" }; set d [read $h]; close $h; return $d }

# The deck's counts: "DRC <deck> <cell>: N errors" and its "  rule: n x R" lines.
set n {}; set rules {}; set cur ""
foreach l [split [slurp $outf] "\n"] {
    if {[regexp "^DRC $deck (\\S+): FAIL \\((.*)\\)\$" $l -> c why]} { done 0 "$c: the deck did not run: $why" }
    if {[regexp "^DRC $deck (\\S+): (\\d+) errors\$" $l -> c k]} { set cur $c; dict set n $c $k; dict set rules $c {}; continue }
    if {$cur ne "" && [regexp {^\s+rule: (\d+) x (.*)$} $l -> k r]} { dict lappend rules $cur "$k x $r" }
}
# The listed misses of this template.
set listed {}; set row ""; set nlists 0
foreach l [split [slurp $unmet] "\n"] {
    if {![string match |* $l]} continue
    foreach {- tt body} [regexp -all -inline {`c-01 (\S+): ([^`]*)`} $l] {
        if {$tt ne $t} continue
        incr nlists
        set f [split $l |]
        if {[string first checks/case_c01.sh [lindex $f 4]] < 0} { done 0 "$unmet: the row listing `c-01 $t:` has no checks/case_c01.sh in its command column" }
        set row [string trim [lindex $f 1]]
        foreach e [split $body ,] {
            if {![regexp {^\s*(\S+)\s+(\d+)/(\d+)\s*$} $e -> c m k]} { done 0 "$unmet: `c-01 $t:` entry '[string trim $e]' is not CELL M/K" }
            if {$m == 0 && $k == 0} { done 0 "$unmet: `c-01 $t:` lists $c with 0/0" }
            dict set listed $c [expr {$deck eq "magic" ? $m : $k}]
        }
    }
}
if {$nlists > 1} { done 0 "$unmet: `c-01 $t:` listed $nlists times" }

set bad {}; set misses 0; set clean 0
foreach c $cells {
    if {![dict exists $n ${p}c01_$c]} { lappend bad "$c: no count from the deck"; continue }
    set k [dict get $n ${p}c01_$c]
    set r [join [dict get $rules ${p}c01_$c] {; }]
    set l [expr {[dict exists $listed $c] ? [dict get $listed $c] : 0}]
    if {$k == 0 && $l == 0} { incr clean; puts "$tag $c: 0 errors"; continue }
    if {$k == $l} {
        incr misses
        puts "MISS $t $deck $c: $k errors ($r): a listed miss, reports/unmet.md \"[string range $row 0 60]...\""
        continue
    }
    if {$k == 0} {
        lappend bad "$c is clean but listed with $l in $unmet: take it off the list"
    } elseif {$l == 0} {
        lappend bad "$c: $k errors ($r), not listed[expr {$row eq "" ? " (no `c-01 $t:` list in $unmet)" : ""}]"
    } else {
        lappend bad "$c: $k errors ($r), listed with $l: the row's count is stale"
    }
    puts "$tag $c: FAIL ([lindex $bad end])"
}
# (a run on some cells only, DS_C01_CELLS, judges those; a listed name must still be a cell)
dict for {c -} $listed { if {![file isdirectory [file join [file dirname [info script]] .. cells $c]]} { lappend bad "$c listed in $unmet: no such cell" } }
if {[llength $bad]} { done 0 "[llength $bad] of [llength $cells] cells: [join [lrange $bad 0 3] {; }]" }
done 1 "[llength $cells] cells in rows N, FS, N between taps: $clean clean, $misses listed misses"
