# A cell's hand-written schematic for one template:
#   tclsh tcl/schematic.tcl templates/T.tcl cells/C/schematic.spice OUT.spice
# The schematic states a device whose threshold flavour is the template's default as the
# placeholder ds_nfet or ds_pfet (w and l as usual); this writes it with the kit device the
# template's vt.<type>.default names (ds272: ds_pfet -> sky130_fd_pr__pfet_01v8_hvt). A device
# whose flavour the cell fixes (a vt override in its layout) is written with its kit name, and
# is left alone. Anything else on an X line that is not a kit (sky130_fd_pr__) device is refused.
# The result is the LVS reference of the cell in that template.
source [file join [file dirname [file normalize [info script]]] schema.tcl]

proc ds::resolve_schematic {t text what} {
    set map {}
    foreach type {nfet pfet} {
        dict set map ds_$type [device $type [dict get $t vt $type default] model]
    }
    set out {}
    set n 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set i [lsearch -regexp $words {^(ds_[np]fet|sky130_fd_pr__\S+)$}]
            if {$i < 0} { error "drawshift: $what: no ds_nfet, ds_pfet or sky130_fd_pr__ device on '$line'" {} DRAWSHIFT }
            set m [lindex $words $i]
            if {[dict exists $map $m]} {
                set line [regsub "\\m$m\\M" $line [dict get $map $m]]
                incr n
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts stderr "usage: tclsh tcl/schematic.tcl TEMPLATE SCHEMATIC OUT"; exit 2 }
    lassign $argv tfile sfile out
    if {[catch {
        set t [ds::validate_template [ds::read_dict_file $tfile]]
        set f [open $sfile]; set text [read $f]; close $f
        set r [ds::resolve_schematic $t $text "$sfile in [dict get $t name]"]
        file mkdir [file dirname $out]
        set f [open $out.tmp w]; puts -nonewline $f $r; close $f
        file rename -force $out.tmp $out
    } err]} { puts stderr $err; exit 1 }
}
