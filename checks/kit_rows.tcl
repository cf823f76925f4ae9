# Rows for the kit abutment array: our cells inside the kit's own rows, as a placed block has them.
#   tclsh checks/kit_rows.tcl templates/T.tcl KITLIB CELL ...   -> one row per line (place_array.py)
# Four rows (upright, mirrored, upright, mirrored: the bottom and top rows are core-edge rows).
# Per cell C of n sites, one segment of equal width in every row:
#   even rows:  TAP K F*n C TAP        C against the kit tap (core-edge rows 0 and 3 included)
#   odd rows:   TAP K C:fx F*n TAP     C flipped in x (not a cell with a well island), next to K
# where TAP is KITLIB__tapvpwrvgnd_1, K KITLIB__inv_1 and F KITLIB__fill_1 (one site each), so
# that the n kit fill sites above or below C meet the other row's fill sites only at a corner:
# two diagonal neighbours across each shared rail, with C's edges on both diagonals.
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]
lassign $argv tfile kit
set t [ds::read_dict_file $tfile]
set p [dict get $t prefix]
set tap ${kit}__tapvpwrvgnd_1; set k ${kit}__inv_1; set f ${kit}__fill_1
set even {}; set odd {}
# A cell with a well island is not flipped. (Cells bound to upright rows, docs/templates.md "Row
# conventions", stand in the mirrored rows here too: more than a placer may do with them.)
foreach c [lrange $argv 2 end] {
    set d [ds::read_dict_file [ds::cells::path $c layout]]
    set n [dict get $d sites]
    set fills [lrepeat $n $f]
    set fx [expr {[dict exists $d islands] ? "" : ":fx"}]
    lappend even $tap $k {*}$fills $p$c $tap
    lappend odd  $tap $k $p$c$fx {*}$fills $tap
}
puts $even; puts $odd; puts $even; puts $odd
