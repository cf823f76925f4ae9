#!/usr/bin/env bash
# island_stacking.sh TEMPLATE CASE OUTDEF: write a placement of level shifters with a well island
# (ls_conv_lh_1, bound to upright rows: tcl/rows.tcl) as a DEF under build/ (never committed):
#   aligned          u_a upright (N) in row 0, u_b its twin in row 1 (FS, same x): the flows' pair
#   apart            u_a in row 0, u_b in row 2 (both N, a mirrored row between): holds
#   pairs            u_a, u_b twins, and twins u_c (row 0), u_d (row 1) one tap to the right: holds
#   misaligned_shift u_b in row 1 one site to the right: caught
#   misaligned_flip  u_b in row 1 also flipped in x (S): caught
#   vgnd             case c-01: the twins, and u_c in row 2 (N) over u_b across the VGND rail: caught
set -eu
t=$1
case $t in
    ds272) h=2720; x=33580; s=460 ;;
    ds333) h=3330; x=33600; s=480 ;;
    *) echo "unknown template $t" >&2; exit 2 ;;
esac
c="- u_c ${t}__inv_1 + FIXED ( 10000 $((2 * h)) ) N ;"   # any free cell: not judged
d="- u_d ${t}__inv_1 + FIXED ( 50000 $((2 * h)) ) N ;"
w=$(( $(tclsh tcl/query.tcl cells/ls_conv_lh_1/layout.tcl sites) * s ))
case $2 in
    aligned)          b="$x $h ) FS" ;;
    apart)            b="$x $((2 * h)) ) N" ;;
    pairs)            b="$x $h ) FS"; c="- u_c ${t}__ls_conv_lh_1 + FIXED ( $((x + w + s)) 0 ) N ;"
                      d="- u_d ${t}__ls_conv_lh_1 + FIXED ( $((x + w + s)) $h ) FS ;" ;;
    misaligned_shift) b="$((x + s)) $h ) FS" ;;
    misaligned_flip)  b="$x $h ) S" ;;
    vgnd)             b="$x $h ) FS"; c="- u_c ${t}__ls_conv_lh_1 + FIXED ( $x $((2 * h)) ) N ;" ;;
    *) echo "unknown case $2" >&2; exit 2 ;;
esac
mkdir -p "$(dirname "$3")"
cat > "$3" <<DEF
VERSION 5.8 ;
DESIGN stack ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 80000 12000 ) ;
COMPONENTS 4 ;
    - u_a ${t}__ls_conv_lh_1 + FIXED ( $x 0 ) N ;
    - u_b ${t}__ls_conv_lh_1 + FIXED ( $b ;
    $c
    $d
END COMPONENTS
END DESIGN
DEF
