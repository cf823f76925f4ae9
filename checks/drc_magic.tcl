# Magic full DRC of cells read from GDS. Driven by drc_magic.sh through env:
#   DS_GDS, DS_TOP (a cell, or a list of cells, each checked on its own in this one session),
#   DS_REPORT (a report file, or a list of them, one per cell). Writes each report; the
#   wrapper judges them.
set gds $::env(DS_GDS)
gds read $gds
foreach top $::env(DS_TOP) rep $::env(DS_REPORT) {
    # `load` of a name not in the GDS silently creates an empty cell (bbox 0 0 1 1)
    # that "passes" with 0 errors: record whether the GDS really defined it.
    puts "EXISTS $top [set exists [expr {[cellname list exists $top] ne "0"}]]"
    load $top
    drc style drc(full)
    # Make sure no rule is being ignored (e.g. by a site rc file).
    drc ignore none
    # `drc check` only checks the area under the box/selection; with none it checks
    # nothing and reports 0. Select the whole top cell first.
    select top cell
    set bb [select bbox]
    drc check
    # drc check is incremental/background; catchup waits until it has really finished.
    drc catchup
    set ntiles [drc list count total]
    # listall covers the whole hierarchy (errors inside subcells included),
    # as {why {boxes} why {boxes} ...}.
    set viol [drc listall why]
    set nbox 0
    set lines {}
    foreach {why boxes} $viol {
        incr nbox [llength $boxes]
        lappend lines "rule: [llength $boxes] x $why"
    }
    set f [open $rep w]
    puts $f "cell $top"
    puts $f "gds $gds"
    puts $f "exists $exists"
    puts $f "style [drc list style]"
    puts $f "bbox $bb"
    puts $f "tiles $ntiles"
    puts $f "total $nbox"
    foreach l $lines { puts $f $l }
    # Sentinel: a report without it was cut short (crash) and is rejected.
    puts $f "end"
    close $f
}
quit -noprompt
