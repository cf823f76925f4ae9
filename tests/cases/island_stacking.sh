#!/usr/bin/env bash
# island_stacking.sh TEMPLATE CASE OUTDEF: write a placement of level shifters with a well island
# (ls_conv_lh_1, bound to upright rows: tcl/rows.tcl) as a DEF under build/ (never committed):
#   apart            u_a upright (N) in row 0, u_b in row 2 (N, same x, a mirrored row between:
#                    the block flows' shifter pair): holds
#   side             u_a, u_b side by side in row 0, u_b flipped in x (FN): holds
#   twin             u_b in row 1 (FS, same x: the flows' former twin, which the LEF forbids): caught
#   misaligned_shift u_b in row 1 one site to the right (FS): caught
#   misaligned_flip  u_b in row 1 flipped in x too (S): caught
#   vgnd             case c-01: u_a N, u_b FS in row 1, u_c N in row 2 over u_b across VGND: caught
#   stacked_n        u_b in row 1 standing N (no mirrored orientation, but across VPWR from u_a): caught
#   attributes       twin, u_b carrying + SOURCE USER + WEIGHT 2 + PROPERTY before its placement,
#                    over two lines (legal DEF): caught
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
pre=""
case $2 in
    apart)            b="$x $((2 * h)) ) N" ;;
    side)             b="$((x + w)) 0 ) FN" ;;
    twin)             b="$x $h ) FS" ;;
    misaligned_shift) b="$((x + s)) $h ) FS" ;;
    misaligned_flip)  b="$x $h ) S" ;;
    vgnd)             b="$x $h ) FS"; c="- u_c ${t}__ls_conv_lh_1 + FIXED ( $x $((2 * h)) ) N ;" ;;
    stacked_n)        b="$x $h ) N" ;;
    attributes)       b="$x $h ) FS"; pre="+ SOURCE USER + WEIGHT 2
      + PROPERTY note \"a b ; c\" " ;;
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
    - u_b ${t}__ls_conv_lh_1 $pre+ FIXED ( $b ;
    $c
    $d
END COMPONENTS
END DESIGN
DEF
