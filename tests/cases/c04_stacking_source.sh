#!/usr/bin/env bash
# Case c-04 (../shared/cases/c-04-stacking-source): copies of the routed two-supply block's DEF
# (ds_dual, flow/run_block.sh stopped after the route gate: tests/lib.sh routed_base), made at
# test time under build/tests/c04/T, judged by the stacking rule (checks/island_stacking.tcl)
# and the orientation check (checks/orient_lef.tcl), both reading the DEF with tcl/def.tcl:
#   tests/cases/c04_stacking_source.sh TEMPLATE a|b|c
#   a  shifter ls_1 (the second of the pair, the same master as ls_0) placed as the case's copy
#      a has it: FS in the mirrored row above ls_0, one site right of it: both checks must fail,
#      the stacking rule with the case's two faults (ls_0 and ls_1 across VPWR, overlapping;
#      ls_1 standing FS)
#   b  a, with `+ SOURCE USER` between ls_1's master and its placement (legal DEF): both checks
#      must fail with the same words as on a
#   c  no move; `+ SOURCE USER` so on every component of a master bound to upright rows: both
#      checks must pass, the stacking rule judging every one of those components (as many as
#      the unedited DEF has, counted here from the DEF's text) and no fewer than one
set -u
cd "$(dirname "$0")/../.."
source tests/lib.sh
t=$1 k=$2
p=$(q templates/$t.tcl prefix) || exit 2
base=$(routed_base "$t" dual) || { echo "$base"; exit 2; }
d=build/tests/c04/$t; mkdir -p "$d"
def=$base/block.def lef=views/lef/$t.lef
stack() { tclsh checks/island_stacking.tcl "$1" templates/$t.tcl cells/*/layout.tcl; }
orient() { local o rc; o=$(tclsh checks/orient_lef.tcl "$1" "$lef"); rc=$?; echo "${o//$1: /}"; return $rc; }
bound=$(tclsh checks/stack_rows.tcl bound templates/$t.tcl | cut -d: -f1 | sed "s/^/$p/" | tr '\n' ' ')
[ -n "$bound" ] || { echo "ERROR: no cell bound to upright rows in $t"; exit 2; }
m0=$(awk '$1 == "-" && $2 == "ls_0" { print $3 }' "$def") m1=$(awk '$1 == "-" && $2 == "ls_1" { print $3 }' "$def")
[ -n "$m0" ] && [ "$m0" = "$m1" ] && [[ " $bound " == *" $m0 "* ]] || { echo "ERROR: ls_0 ($m0) and ls_1 ($m1) are not one master bound to upright rows"; exit 2; }
sw=$(q templates/$t.tcl site width) H=$(q templates/$t.tcl height)
make_a() { DAMAGE_PLACE="ls_1 ls_0 $sw $H FS" $PYTHON flow/damage.py place "$def" "$d/a.def" || exit 2; }
case $k in
a)  make_a
    expect_caught "c-04 a (ls_1 FS one site right, across VPWR from ls_0) by the stacking rule" \
        "STACKING: FAIL \(2 fault\(s\): ls_0 and ls_1 in adjacent rows across the VPWR rail, overlapping in x .*; ls_1 stands FS \(a mirrored row\)\)" stack "$d/a.def" || exit 1
    expect_caught "c-04 a by the orientation check" "ORIENT: FAIL \(.*ls_1 \($m0\) stands FS, which needs SYMMETRY X" orient "$d/a.def" ;;
b)  make_a
    DAMAGE_INSTS=ls_1 $PYTHON flow/damage.py source_user "$d/a.def" "$d/b.def" || exit 2
    grep -q -- "- ls_1 $m0 + SOURCE USER + " "$d/b.def" || { echo "ERROR: b has no + SOURCE USER on ls_1"; exit 2; }
    bad=0
    for chk in stack orient; do
        ra=$($chk "$d/a.def"); sa=$?; rb=$($chk "$d/b.def"); sb=$?
        echo "a: $ra"; echo "b: $rb"
        if [ $sa -ne 0 ] && [ $sb -ne 0 ] && [ "$ra" = "$rb" ]; then echo "$chk: b fails with the same faults as a"
        else echo "$chk: FAIL (b judged otherwise than a: exit $sb against $sa)"; bad=1; fi
    done
    exit $bad ;;
c)  DAMAGE_MASTERS="$bound" $PYTHON flow/damage.py source_user "$def" "$d/c.def" || exit 2
    # the bound components, counted from the DEF's text (one statement a line, as OpenROAD writes it)
    inbound='/^COMPONENTS / { c = 1 } /^END COMPONENTS/ { c = 0 } c && $1 == "-" && $3 != "" && index(b, " " $3 " ")'
    n=$(awk -v b=" $bound " "$inbound"' { n++ } END { print n + 0 }' "$def")
    nc=$(awk -v b=" $bound " "$inbound"' && / \+ SOURCE USER \+ / { n++ } END { print n + 0 }' "$d/c.def")
    [ "$n" -gt 0 ] && [ "$nc" -eq "$n" ] || { echo "ERROR: $n bound components in the DEF, $nc with + SOURCE USER in c"; exit 2; }
    r0=$(stack "$def") || { echo "the unedited DEF fails: $r0"; exit 1; }
    r=$(stack "$d/c.def"); rc=$?
    echo "unedited: $r0"; echo "c: $r"
    got=$(sed -n 's/^STACKING: ok (\([0-9]*\) cells bound.*/\1/p' <<< "$r")
    [ $rc -eq 0 ] && [ "${got:-x}" = "$n" ] && [ "$r" = "$r0" ] || { echo "FAIL: c judged ${got:-no} of the $n bound components (exit $rc)"; exit 1; }
    o=$(orient "$d/c.def") || { echo "FAIL: $o"; exit 1; }
    echo "c: $o"
    echo "c: all $n components of bound masters judged, as on the unedited DEF" ;;
*)  echo "usage: $0 TEMPLATE a|b|c" >&2; exit 2 ;;
esac
