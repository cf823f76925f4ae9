# drawshift retargeter: paint one symbolic cell into one row template with Magic,
# then write .mag, GDS and LEF. Run inside `magic -dnull -noconsole` with the kit's sky130A rc:
#   DS_TEMPLATE=templates/ds272.tcl DS_CELL=cells/inv_1.tcl DS_OUT=build/ds272 magic ... tcl/retarget.tcl
# Validation runs before any painting; output is written to a scratch folder and moved into
# DS_OUT only when every file exists, so a failure leaves nothing half-written.
set ds_dir [file dirname [file normalize [info script]]]
source [file join $ds_dir schema.tcl]
source [file join $ds_dir geometry.tcl]
source [file join $ds_dir rows.tcl]

proc ds::um {v} { expr {round($v / 0.005)} }   ;# Magic internal units (5 nm with the kit's scalegrid)

# Implant bands as Magic mask hints: layer -> flat list of rectangles in internal units.
proc ds::hints {geo} {
    set hints {}
    foreach {layer r} [dict get $geo implants] { dict lappend hints $layer {*}[lmap v $r {um $v}] }
    return $hints
}

proc ds::paint_cell {name geo t sym} {
    load $name -silent
    snap internal
    foreach s [dict get $geo shapes] {
        lassign $s type x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $type
    }
    foreach p [dict get $geo pins] {
        lassign $p pin layer x1 y1 x2 y2 idx dir use
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $pin c $layer
        # Ports are addressed by name: with the box, Magic acts on the first label the box
        # touches, which is another pin's when a well pin's rectangle covers a signal pin.
        port $pin make $idx
        port $pin class [dict get {input input output output inout bidirectional} $dir]
        port $pin use $use
        if {$use ne "signal"} { port $pin shape abutment }
    }
    dict for {layer r} [hints $geo] { property MASKHINTS_$layer $r }
    set W [dict get $geo width]; set H [dict get $geo height]
    # FIXED_BBOX in internal units here (the LEF SIZE line is checked in tests/).
    property FIXED_BBOX "0 0 [um $W] [um $H]"
    property LEFclass "CORE"
    property LEFsite [dict get $t site name]
    # X Y, or Y alone for a cell that must stand in upright rows only (tcl/rows.tcl)
    property LEFsymmetry $sym
    box values 0 0 [um $W] [um $H]
}

# SHA-1 of a byte string, in hex. Pure Tcl because neither tclsh nor Magic's Tcl ships tcllib's
# sha1 here, and an `exec sha1sum` would tie the build to coreutils on PATH: this gives the same
# hex on every host (checked against sha1sum).
proc ds::sha1 {bytes} {
    set n [string length $bytes]
    append bytes \x80 [string repeat \0 [expr {(55 - $n) % 64}]] [binary format W [expr {$n*8}]]
    set h {0x67452301 0xEFCDAB89 0x98BADCFE 0x10325476 0xC3D2E1F0}
    for {set i 0} {$i < [string length $bytes]} {incr i 64} {
        binary scan $bytes @${i}Iu16 w
        set h [sha1_block $h $w]
    }
    format %08x%08x%08x%08x%08x {*}$h
}

# One 64-byte block (16 words w) into the state h (FIPS 180-4, 6.1.2).
proc ds::sha1_block {h w} {
    for {set t 16} {$t < 80} {incr t} {
        set x [expr {[lindex $w $t-3] ^ [lindex $w $t-8] ^ [lindex $w $t-14] ^ [lindex $w $t-16]}]
        lappend w [expr {(($x << 1) | ($x >> 31)) & 0xFFFFFFFF}]
    }
    lassign $h a b c d e
    for {set t 0} {$t < 80} {incr t} {
        switch [expr {$t / 20}] {
            0 { set f [expr {($b & $c) | (~$b & $d)}];          set k 0x5A827999 }
            1 { set f [expr {$b ^ $c ^ $d}];                    set k 0x6ED9EBA1 }
            2 { set f [expr {($b & $c) | ($b & $d) | ($c & $d)}]; set k 0x8F1BBCDC }
            3 { set f [expr {$b ^ $c ^ $d}];                    set k 0xCA62C1D6 }
        }
        set x [expr {((($a << 5) | ($a >> 27)) + $f + $e + $k + [lindex $w $t]) & 0xFFFFFFFF}]
        set e $d; set d $c; set c [expr {(($b << 30) | ($b >> 2)) & 0xFFFFFFFF}]; set b $a; set a $x
    }
    lmap v $h r [list $a $b $c $d $e] { expr {($v + $r) & 0xFFFFFFFF} }
}

# The cell's stamp: its template and the SHA-1 of its description file's bytes, so that a
# stale .mag can be told from its source (compare with `sha1sum` of the description).
# Magic keeps these properties in the .mag only: they reach neither the GDS nor the LEF.
proc ds::source_stamp {t cell_file} {
    set f [open $cell_file rb]; set bytes [read $f]; close $f
    dict create drawshift_template [dict get $t name] drawshift_source_sha1 [sha1 $bytes]
}

# mutate: an optional command prefix applied to the computed geometry before painting
# (the fault harness uses it to make damaged copies from the clean source).
# Magic 8.3.629 applies MASKHINTS_* set by `property` to its GDS output but saves them empty
# in the .mag (and reads them back empty): write their values into the saved file ourselves.
proc ds::fix_maskhints {magfile geo} {
    set hints [hints $geo]
    set f [open $magfile]; set lines [split [read $f] "\n"]; close $f
    set out {}
    foreach l $lines {
        if {[regexp {^string MASKHINTS_(\S+)\s*$} $l -> layer] && [dict exists $hints $layer]} {
            set l "string MASKHINTS_$layer [dict get $hints $layer]"
        }
        lappend out $l
    }
    set f [open $magfile w]; puts -nonewline $f [join $out "\n"]; close $f
}

proc ds::retarget {template_file cell_file outdir {mutate {}}} {
    set t [validate_template [read_dict_file $template_file]]
    set c [read_dict_file $cell_file]
    # A fault named desc_* changes the description (before validation), any other the geometry.
    set desc [expr {[llength $mutate] && [string match *::desc_* [lindex $mutate 0]]}]
    if {$desc} { set c [{*}$mutate $c $t] }
    set c [validate_cell $c $t]
    set geo [cell_geometry $c $t]
    if {[llength $mutate] && !$desc} { set geo [{*}$mutate $geo $t] }
    set name "[dict get $t prefix][dict get $c name]"
    set stamp [source_stamp $t $cell_file]

    file mkdir $outdir
    set tmp [file join $outdir .tmp.$name]
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    cd $tmp
    random seed 1
    paint_cell $name $geo $t [lef_symmetry $c $t $geo]
    dict for {key v} $stamp { property $key $v }
    save $name
    fix_maskhints $name.mag $geo
    # The hints set by `property` reach the GDS only in part (a cell with several rectangles per
    # implant lost all but the first): re-read the fixed .mag before writing GDS and LEF.
    flush $name
    gds write $name.gds
    lef write $name.lef
    cd $here
    foreach ext {mag gds lef} {
        if {![file size [file join $tmp $name.$ext]]} { error "drawshift: $name: empty $ext output" }
    }
    foreach ext {mag gds lef} { file rename -force [file join $tmp $name.$ext] [file join $outdir $name.$ext] }
    file delete -force $tmp
    return $name
}

if {[info exists env(DS_CELL)]} {
    set mutate {}
    if {[info exists env(DS_FAULT)]} {
        source [file join $ds_dir .. checks faults.tcl]
        set mutate [list ds::fault::$env(DS_FAULT)]
    }
    if {[catch {ds::retarget $env(DS_TEMPLATE) $env(DS_CELL) $env(DS_OUT) $mutate} result]} {
        puts stderr $result
        exit 1
    }
    puts "built $result"
    exit 0
}
