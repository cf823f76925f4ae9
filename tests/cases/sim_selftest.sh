#!/bin/bash
# Self-test of checks/sim_vs_model.tcl on kit cells extracted at run time.
# Clean cases must be accepted; damaged cases (wrong model, swapped inputs,
# cut output, wrong output rail, flat netlist, missing port) must be rejected
# for the expected reason. Prints PASS/FAIL per case; exits 1 on any FAIL.
# Everything is written under build/sim_selftest/ (nothing is committed).
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
CHK="$ROOT/checks/sim_vs_model.sh"
EXT="$ROOT/bench/extract_kit_cell.sh"
CASES="$ROOT/tests/cases"
B="$ROOT/build/sim_selftest"
: "${PDK_ROOT:?PDK_ROOT not set}"
rm -rf "$B"; mkdir -p "$B/pex" "$B/dmg" "$B/run"

nfail=0
for c in inv_1 nand2_1 a21oi_1; do
    if ! "$EXT" sky130_fd_sc_hd__$c "$B/pex/$c" > /dev/null; then
        echo "FAIL extract sky130_fd_sc_hd__$c"; nfail=$((nfail+1))
    fi
done
INV=$B/pex/inv_1/sky130_fd_sc_hd__inv_1.spice
NAND=$B/pex/nand2_1/sky130_fd_sc_hd__nand2_1.spice
A21=$B/pex/a21oi_1/sky130_fd_sc_hd__a21oi_1.spice

# ---- damaged copies (generated from the fresh extraction) ----
# output node cut: the transistors drive Y_cut, the port Y keeps only its parasitic C
awk '/^X/{for(i=2;i<=5;i++) if($i=="Y") $i="Y_cut"} {print}' "$INV" > "$B/dmg/inv_cut.spice"
# inputs A1 and B1 swapped inside the asymmetric a21oi: the nets are renamed in
# the body (devices and caps), the port line is kept. (Swapping the names on the
# .subckt line alone is a no-op, because the checker connects ports by name.)
awk '!/^\*/ && !/^\.subckt/{for(i=1;i<=NF;i++){ if($i=="A1") $i="B1"; else if($i=="B1") $i="A1" }} {print}' "$A21" > "$B/dmg/a21oi_swap.spice"
# inverter whose pull-up source is a separate supply port VDDL (exercises VDDL handling)
awk '!/^\*/{for(i=1;i<=NF;i++) if($i=="VPWR") $i="VDDL"} {print}' "$INV" > "$B/dmg/inv_vddl.spice"
# flat netlist: no .subckt line
grep -v -i '^\.subckt\|^\.ends' "$INV" > "$B/dmg/inv_flat.spice"
# sanity: the damage really happened (a damage step that silently does nothing would make the test vacuous)
for chk in "Y_cut:$B/dmg/inv_cut.spice" "VDDL:$B/dmg/inv_vddl.spice"; do
    grep -q "${chk%%:*}" "${chk#*:}" || { echo "FAIL damage step ${chk#*:}"; nfail=$((nfail+1)); }
done
cmp -s "$A21" "$B/dmg/a21oi_swap.spice" && { echo "FAIL damage step a21oi_swap"; nfail=$((nfail+1)); }

# run NAME EXPECT PATTERN -- PEX SUBCKT MODEL MODULE CORNER [key=value ...]
#   EXPECT accept : exit 0 and "0 mismatches"
#   EXPECT reject : exit non-zero and output matching PATTERN (the expected reason)
run() {
    local name=$1 expect=$2 pat=$3; shift 4
    local pex=$1 sub=$2 v=$3 m=$4 corner=$5; shift 5
    local out rc t0 t1
    t0=$(date +%s%N)
    out=$("$CHK" "$pex" "$sub" "$v" "$m" "$corner" "$B/run/$name" "$@" 2>&1); rc=$?
    t1=$(date +%s%N)
    local ms=$(( (t1 - t0) / 1000000 ))
    local last; last=$(printf '%s\n' "$out" | grep '^SIM ' | tail -1)
    local ok=0
    if [ "$expect" = accept ]; then
        [ $rc -eq 0 ] && printf '%s' "$out" | grep -q ' 0 mismatches$' && ok=1
    else
        [ $rc -ne 0 ] && printf '%s' "$out" | grep -Eq "$pat" && ok=1
    fi
    if [ $ok -eq 1 ]; then echo "PASS $name ($expect, rc=$rc, ${ms} ms): $last"
    else echo "FAIL $name (expected $expect${pat:+ /$pat/}, rc=$rc, ${ms} ms): $out"; nfail=$((nfail+1)); fi
}

MISM='[1-9][0-9]* mismatches'
# ---- clean cases: must be accepted ----
for corner in tt ss; do
    run clean_inv_$corner    accept '' -- "$INV"  sky130_fd_sc_hd__inv_1   "$CASES/sim_inv.v"   sim_inv   $corner
    run clean_nand2_$corner  accept '' -- "$NAND" sky130_fd_sc_hd__nand2_1 "$CASES/sim_nand2.v" sim_nand2 $corner
    run clean_a21oi_$corner  accept '' -- "$A21"  sky130_fd_sc_hd__a21oi_1 "$CASES/sim_a21oi.v" sim_a21oi $corner
done
# full kit model library instead of the trimmed deck: same verdict
run clean_a21oi_ss_fullmodels accept '' -- "$A21" sky130_fd_sc_hd__a21oi_1 "$CASES/sim_a21oi.v" sim_a21oi ss models=full
# the trimmed deck must give the same waveforms as the full library
if cmp -s "$B/run/clean_a21oi_ss/samples.txt" "$B/run/clean_a21oi_ss_fullmodels/samples.txt" \
   && [ -s "$B/run/clean_a21oi_ss/samples.txt" ]; then
    echo "PASS trimmed_vs_full_models (a21oi ss waveforms identical)"
else
    echo "FAIL trimmed_vs_full_models (a21oi ss waveforms differ or missing)"; nfail=$((nfail+1))
fi
# VDDL supply on the pull-up, output judged against the VDDL rails
run clean_inv_vddl accept '' -- "$B/dmg/inv_vddl.spice" sky130_fd_sc_hd__inv_1 "$CASES/sim_inv.v" sim_inv tt vddl=1.2 vddl_out=Y

# ---- damaged cases: must be rejected, for the expected reason ----
run dmg_wrong_model_tt  reject "$MISM" -- "$INV" sky130_fd_sc_hd__inv_1 "$CASES/sim_buf_wrong.v" sim_buf_wrong tt
run dmg_wrong_model_ss  reject "$MISM" -- "$INV" sky130_fd_sc_hd__inv_1 "$CASES/sim_buf_wrong.v" sim_buf_wrong ss
run dmg_swap_a1_b1      reject "$MISM" -- "$B/dmg/a21oi_swap.spice" sky130_fd_sc_hd__a21oi_1 "$CASES/sim_a21oi.v" sim_a21oi tt
run dmg_output_cut      reject "$MISM|singular matrix" -- "$B/dmg/inv_cut.spice" sky130_fd_sc_hd__inv_1 "$CASES/sim_inv.v" sim_inv tt
# output swings only to VDDL=1.2 V but is judged against VDD=1.8 V: not full swing -> X
run dmg_not_full_swing reject "X-LEVEL" -- "$B/dmg/inv_vddl.spice" sky130_fd_sc_hd__inv_1 "$CASES/sim_inv.v" sim_inv tt vddl=1.2
# VDDL port present but no value given
run dmg_vddl_missing    reject "give vddl=" -- "$B/dmg/inv_vddl.spice" sky130_fd_sc_hd__inv_1 "$CASES/sim_inv.v" sim_inv tt
# flat netlist (what ext2spice writes without ports / subcircuit top)
run dmg_flat_netlist    reject "no '.subckt" -- "$B/dmg/inv_flat.spice" sky130_fd_sc_hd__inv_1 "$CASES/sim_inv.v" sim_inv tt
# model/netlist port sets differ
run dmg_port_missing    reject "missing from .subckt|neither a known supply" -- "$INV" sky130_fd_sc_hd__inv_1 "$CASES/sim_a21oi.v" sim_a21oi tt
# period far too short: outputs unsettled or not yet switched
run dmg_period_too_short reject "$MISM" -- "$NAND" sky130_fd_sc_hd__nand2_1 "$CASES/sim_nand2.v" sim_nand2 ss period=60p edge=10p

echo "sim_selftest: $nfail failure(s)"
[ $nfail -eq 0 ]
