# Print one value of a template or cell description: tclsh tcl/query.tcl FILE KEY [KEY ...]
# Lets Make and the Python checks read the same data the retargeter paints from.
source [file join [file dirname [file normalize [info script]]] schema.tcl]
if {[llength $argv] < 2} { puts stderr "usage: tclsh query.tcl FILE KEY ..."; exit 2 }
set d [ds::read_dict_file [lindex $argv 0]]
if {[catch {puts [dict get $d {*}[lrange $argv 1 end]]} err]} {
    puts stderr "drawshift: [lindex $argv 0]: no field '[join [lrange $argv 1 end] .]'"; exit 1
}
