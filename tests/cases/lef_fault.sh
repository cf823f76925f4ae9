#!/usr/bin/env bash
# Damaged copies of a template's LEF view, made here under build/lef/faults/T/, each of
# which the LEF checks must catch (exit non-zero with their own failure line):
#   tests/cases/lef_fault.sh KIND TEMPLATE
# KIND: pin_moved   A's first RECT of inv_1 moved 0.46 um right, off its shape  (lef_vs_gds.py)
#       pin_cut     Y's first RECT of inv_1 dropped: layout li1 left uncovered  (lef_vs_gds.py)
#       obs_off     an OBS met1 RECT where inv_1 has no met1                    (lef_vs_gds.py)
#       cut_dropped the first mcon OBS RECT of inv_1 dropped: a layout cut uncovered (lef_vs_gds.py)
#       tap_merged  Magic's own LEF of the tap cell, VPWR/VNB merged away       (lef_vs_gds.py)
#       bad_layer   one li1 RECT on an undefined layer                          (lef_openroad.sh)
#       kit_site    our SITE renamed to the kit's unithd; on the tech's site (own 0): a SITE
#                   block of our own added                                      (lef_openroad.sh)
#       site_size   our SITE (own 0: the first MACRO) 0.01 um wider              (lef_openroad.sh)
#       one_byte    a RECT changed by 0.005 um                                  (lef_compare.sh)
#       short_vddl  a VDDL label drawn on inv_1's VPWR rail: no shape of its own (make_lef.tcl)
#       antenna     (tests/cases/lef_fault.sh antenna TEMPLATE CELL PIN FIGURE FACTOR EXPECT)
#                   every FIGURE (ANTENNAGATEAREA or ANTENNADIFFAREA) of PIN of CELL (each '*'
#                   for all) times FACTOR; EXPECT caught: lef_antenna.tcl must fail on it, passes:
#                   a factor inside its tolerance, it must pass                 (lef_antenna.tcl)
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
kind=$1 t=$2
p=$(q templates/$t.tcl prefix)
lef=build/views/lef/$t.lef cells=build/$t/cells
[ -s "$lef" ] || { echo "ERROR: no $lef (make builds it)"; exit 2; }
out=build/lef/faults/$t; mkdir -p "$out"
bad=$out/$kind.lef

# edit_macro CELL AWK-PROGRAM: apply the program to the lines of MACRO p<CELL> only.
edit_macro() {
    awk -v m="$p$1" "\$1==\"MACRO\" && \$2==m {in_m=1} $2 {print} \$1==\"END\" && \$2==m {in_m=0}" "$lef" > "$bad"
    cmp -s "$lef" "$bad" && { echo "ERROR: damage $kind changed nothing"; exit 2; }
}
case $kind in
pin_moved)
    edit_macro inv_1 'in_m && $1=="PIN" {pin=$2} in_m && pin=="A" && $1=="RECT" && !done {$2+=0.46; $4+=0.46; $0="        " $0; done=1}'
    expect_caught "inv_1 pin A moved" "${p}inv_1: FAIL pin A li1 RECT" $PYTHON checks/lef_vs_gds.py "$bad" $cells ;;
pin_cut)
    edit_macro inv_1 'in_m && $1=="PIN" {pin=$2} in_m && pin=="Y" && $1=="RECT" && !done {done=1; next}'
    expect_caught "inv_1 Y RECT dropped" "${p}inv_1: FAIL layout li1 not in the LEF" $PYTHON checks/lef_vs_gds.py "$bad" $cells ;;
obs_off)
    edit_macro inv_1 'in_m && $1=="END" && $2==m {print "  OBS"; print "      LAYER met1 ;"; print "        RECT 0.300 1.200 0.500 1.400 ;"; print "  END"}'
    expect_caught "OBS off the layout" "${p}inv_1: FAIL OBS met1 RECT" $PYTHON checks/lef_vs_gds.py "$bad" $cells ;;
cut_dropped)
    edit_macro inv_1 'in_m && $1=="LAYER" {ly=$2} in_m && ly=="mcon" && $1=="RECT" && !done {done=1; next}'
    expect_caught "inv_1 mcon OBS dropped" "${p}inv_1: FAIL layout mcon cuts not in the LEF" $PYTHON checks/lef_vs_gds.py "$bad" $cells ;;
tap_merged)
    cp $cells/${p}tap_1.lef "$bad"
    expect_caught "Magic's tap LEF" "${p}tap_1: FAIL layout labels" $PYTHON checks/lef_vs_gds.py "$bad" $cells ;;
bad_layer)
    awk '$1=="LAYER" && $2=="li1" && !done {sub("li1", "li9"); done=1} {print}' "$lef" > "$bad"
    cmp -s "$lef" "$bad" && { echo "ERROR: damage changed nothing"; exit 2; }
    expect_caught "undefined layer" "FAIL \(errors or warnings" checks/lef_openroad.sh "$bad" templates/$t.tcl $out ;;
kit_site)
    if [ "$(q templates/$t.tcl site own)" = 1 ]; then
        sed "s/\b$(q templates/$t.tcl site name)\b/unithd/" "$lef" > "$bad"
        cmp -s "$lef" "$bad" && { echo "ERROR: damage changed nothing"; exit 2; }
        expect_caught "kit site name" "FAIL \(duplicate site" checks/lef_openroad.sh "$bad" templates/$t.tcl $out
    else
        # On the tech's site: a SITE block of our own (what ds272 had before) must be refused.
        awk -v s=$(q templates/$t.tcl site name) -v w=$(q templates/$t.tcl site width) -v h=$(q templates/$t.tcl height) \
            '!done && /^MACRO / { printf "SITE %s_own\n  CLASS CORE ;\n  SIZE %s BY %s ;\nEND %s_own\n\n", s, w, h, s; done=1 } {print}' "$lef" > "$bad"
        cmp -s "$lef" "$bad" && { echo "ERROR: damage changed nothing"; exit 2; }
        expect_caught "own site declared" "FAIL \(own site declared" checks/lef_openroad.sh "$bad" templates/$t.tcl $out
    fi ;;
site_size)
    w=$(q templates/$t.tcl site width)
    # The template's SITE block, or (on the tech's site) the first MACRO, 0.01 um wider.
    awk -v w=$w -v own=$(q templates/$t.tcl site own) '(own == 1 && $1=="SITE" && NF==2) || (own == 0 && $1=="MACRO" && !done) {s=1; done=1}
        s && $1=="SIZE" {$2=sprintf("%.3f", $2 + 0.01); $0="  " $0; s=0} {print}' "$lef" > "$bad"
    cmp -s "$lef" "$bad" && { echo "ERROR: damage changed nothing"; exit 2; }
    expect_caught "site size" "FAIL \(site or master mismatch" checks/lef_openroad.sh "$bad" templates/$t.tcl $out ;;
one_byte)
    awk '$1=="RECT" && !done {$2=sprintf("%.3f", $2 + 0.005); $0="        " $0; done=1} {print}' "$lef" > "$bad"
    cmp -s "$lef" "$bad" && { echo "ERROR: damage changed nothing"; exit 2; }
    expect_caught "one RECT changed" "LEF_COMPARE .*: FAIL \(differs" checks/lef_compare.sh "$bad" "$lef" ;;
antenna)
    cell=$3 pin=$4 fig=$5 fac=$6 want=$7
    bad=$out/antenna_${cell//\*/all}_${pin//\*/all}_${fig}_$fac.lef
    awk -v m="$p$cell" -v all_m=$([ "$cell" = "*" ] && echo 1 || echo 0) -v pin="$pin" -v fig=$fig -v f=$fac '
        $1=="MACRO" {in_m = all_m || $2==m} $1=="PIN" {p=$2}
        in_m && (pin=="*" || p==pin) && $1==fig {sub(/[0-9.]+ ;/, sprintf("%.6f ;", $2 * f)); n++} {print}
        END {if (!n) exit 3}' "$lef" > "$bad" || { echo "ERROR: no $fig on $cell/$pin"; exit 2; }
    cmp -s "$lef" "$bad" && { echo "ERROR: damage $kind changed nothing"; exit 2; }
    if [ "$want" = caught ]; then
        expect_caught "$fig of $cell/$pin x$fac" "ANTENNA .*: FAIL" tclsh checks/lef_antenna.tcl "$bad" build/$t/ext
    else
        expect_passes "$fig of $cell/$pin x$fac" "ANTENNA .*: OK" tclsh checks/lef_antenna.tcl "$bad" build/$t/ext
    fi ;;
short_vddl)
    d=$out/short_vddl; rm -rf "$d"; mkdir -p "$d"
    for c in inv_1 tap_1; do cp $cells/$p$c.lef $d/; done
    cp $cells/${p}tap_1.mag $d/
    # The label sits on the VPWR rail's label rectangle, as a VDDL shorted to VPWR would.
    awk '{print} $1=="rlabel" && $NF=="VPWR" {r=$0; sub(/VPWR$/, "VDDL", r); l=r}
         $1=="port" && l != "" {print l; print "port 9 nsew power bidirectional abutment"; l=""}' \
        $cells/${p}inv_1.mag > $d/${p}inv_1.mag
    grep -q VDDL $d/${p}inv_1.mag || { echo "ERROR: damage changed nothing"; exit 2; }
    expect_caught "VDDL shorted to VPWR" "make_lef: .*VDDL and VPWR are one net on met1" \
        tclsh views/lef/make_lef.tcl templates/$t.tcl $d $d/$t.lef inv_1 tap_1 ;;
*) echo "ERROR: unknown fault $kind"; exit 2 ;;
esac
