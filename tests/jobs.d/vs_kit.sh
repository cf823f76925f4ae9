# vs_kit bench (bench/vs_kit.tcl): runs clean on inv_1 in ds272 and ls_conv_lh_1 in ds333 with every number present,
# and fails on damaged copies of the pex netlist made here under build/tests/vs_kit/.
# Each job uses its own work folder (the kit cells are extracted per run).
VSK=build/tests/vs_kit

# Clean: the bench must pass (it fails by itself on a missing or absurd number: ours/kit
# delay, slew, Cin, energy within 0.2x..5x), and every quantity of ours and the kit must be in
# results.tsv for both corners (DUTs x 2 corners x 11 quantities: ours, the kit, and the hvt
# what-if only while the template's PMOS are standard-Vt; ds272's are hvt: 2 DUTs, 44 lines).
VSK_DUTS=$([ "$(tclsh tcl/query.tcl templates/ds272.tcl vt pfet default)" = standard ] && echo 3 || echo 2)
job vs_kit.ds272.inv_1.sanity "mkdir -p $VSK/clean && tclsh bench/vs_kit.tcl -templates ds272 -out $VSK/clean inv_1 > $VSK/clean/report.md \
 && n=\$(awk -F'\t' '\$1==\"inv_1\" && \$5 ~ /^[-+0-9.e]+\$/' $VSK/clean/results.tsv | wc -l) \
 && echo \"results: \$n lines\" && [ \"\$n\" -eq $((VSK_DUTS * 22)) ] \
 && [ \$(grep -c '^| inv_1 | ds272 |' $VSK/clean/report.md) -eq 4 ] && echo 'vs_kit inv_1 ds272: all numbers present'"

# vs_kit_fault NAME PATTERN AWK|SED-SCRIPT [CELL]: damaged copy of ds272__CELL_pex.spice (inv_1
# unless named), then the bench must fail with PATTERN.
vs_kit_fault() {
    local name=$1 pat=$2 edit=$3 c=${4:-inv_1} d=$VSK/$1
    job vs_kit.fault.$name "rm -rf $d; mkdir -p $d/ext && $edit build/ds272/ext/ds272__${c}_pex.spice > $d/ext/ds272__${c}_pex.spice \
 && ! cmp -s build/ds272/ext/ds272__${c}_pex.spice $d/ext/ds272__${c}_pex.spice \
 && expect_caught '$name' '$pat' tclsh bench/vs_kit.tcl -templates ds272 -ext ds272=$d/ext -out $d/run $c"
}
# Output disconnected from both transistors (the port Y keeps only the load).
vs_kit_fault output_open 'vs_kit: FAIL: inv_1 (tt|ss).*(singular|measure|output)' \
    "awk '!/^\\.subckt/ { for (i = 2; i <= NF; i++) if (\$i == \"Y\") \$i = \"Y_cut\" } { print }'"
# PMOS drain on VGND: the output can never rise (a rising measurement is missing).
vs_kit_fault stuck_low 'vs_kit: FAIL: inv_1 (tt|ss).*(measure|output)' \
    "awk '/pfet_01v8/ { for (i = 2; i <= NF; i++) if (\$i == \"Y\") \$i = \"VGND\" } { print }'"
# 20 fF on the input: Cin about 9x the kit's, an absurd number the sanity bounds catch.
vs_kit_fault input_cap 'vs_kit: FAIL: inv_1 (tt|ss) ds272: cin ratio to kit' \
    "sed 's/^\\.ends/Cdmg A VGND 20f\\n.ends/'"

# vsk_need NEED CELL TSV: an awk command that fails unless every CORNER:DUT:QUANTITY of NEED is a
# number in the bench's results TSV for CELL.
vsk_need() {
    echo "awk -F'\t' -v need='$1' '\$1 == \"$2\" && \$5 ~ /^[-+0-9.eE]+\$/ { have[\$2 \":\" \$3 \":\" \$4] = 1 }
      END { n = split(need, a, \" \"); m = 0; for (i = 1; i <= n; i++) if (!(a[i] in have)) { print \"missing: \" a[i]; m++ }
            print n - m \" of \" n \" numbers present\"; exit (n == 0 || m > 0) }' $3"
}

# Level shifter: ls_conv_lh_1 in ds333 against sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1.
# Every number of ours, the hvt what-if and the kit must be in results.tsv for both corners
# (13 quantities each, VDDL leakage included), and for ours and the kit the lowest VDDL with
# full swing plus every grid point of the VDDL sweep (1.20 V down to 0.25 V). About 15 s.
VSK_LS_NEED=$(for c in tt ss; do
    for tag in ds333 ds333h kit; do
        for qn in tplh tphl trise tfall cin cload energy leak0 leak1 leak0t leak1t leak0l leak1l; do printf '%s ' "$c:$tag:$qn"; done
    done
    for tag in ds333 kit; do
        printf '%s ' "$c:$tag:vddlmin"
        for mv in $(seq 1200 -50 250); do printf '%s ' "$c:$tag:fullswing_vddl_$mv"; done
    done
done)
job vs_kit.ds333.ls_conv_lh_1.sanity "rm -rf $VSK/ls && mkdir -p $VSK/ls && tclsh bench/vs_kit.tcl -templates ds333 -out $VSK/ls ls_conv_lh_1 > $VSK/ls/report.md \
 && $(vsk_need "$VSK_LS_NEED" ls_conv_lh_1 $VSK/ls/results.tsv) \
 && [ \$(grep -c '^| ls_conv_lh_1 | ds333 |' $VSK/ls/report.md) -eq 7 ] \
 && [ \$(grep -c '^| ls_conv_lh_1 | ds333 hvt what-if |' $VSK/ls/report.md) -eq 6 ] \
 && [ \$(grep -c '^| ls_conv_lh_1 | \*\*kit\*\*' $VSK/ls/report.md) -eq 7 ] \
 && echo 'vs_kit ls_conv_lh_1 ds333: all numbers present'"

# Damaged copy of ds333__ls_conv_lh_1_pex.spice: the input inverter's PMOS (the only PMOS on
# VDDL, in the island) gets its source and body on a net of its own, so INB never rises. Our
# DUT (not the what-if) must stop the bench.
job vs_kit.fault.ls_vddl_open "d=$VSK/ls_vddl_open; rm -rf \$d; mkdir -p \$d/ext \
 && awk '/^X/ && /pfet_01v8/ { for (i = 2; i <= NF; i++) if (\$i == \"VDDL\") \$i = \"VDDL_cut\" } { print }' build/ds333/ext/ds333__ls_conv_lh_1_pex.spice > \$d/ext/ds333__ls_conv_lh_1_pex.spice \
 && grep -q VDDL_cut \$d/ext/ds333__ls_conv_lh_1_pex.spice \
 && expect_caught ls_vddl_open 'vs_kit: FAIL: ls_conv_lh_1 (tt|ss).*ds333([^h]|\$)' tclsh bench/vs_kit.tcl -templates ds333 -ext ds333=\$d/ext -out \$d/run ls_conv_lh_1"
# VDDL shorted to VPWR by a zero-ohm resistor: only two supply ports of one role may be joined
# (VPB-VPWR, VNB-VGND); this one must stop the bench, not be merged away.
job vs_kit.fault.ls_vddl_vpwr_short "d=$VSK/ls_vddl_short; rm -rf \$d; mkdir -p \$d/ext \
 && sed 's/^\\.ends/R99 VDDL VPWR 0.000000\\n.ends/' build/ds333/ext/ds333__ls_conv_lh_1_pex.spice > \$d/ext/ds333__ls_conv_lh_1_pex.spice \
 && grep -q '^R99 VDDL VPWR' \$d/ext/ds333__ls_conv_lh_1_pex.spice \
 && expect_caught ls_vddl_vpwr_short 'vs_kit: FAIL: .*ds333__ls_conv_lh_1_pex.spice: zero-ohm resistor between VDDL and VPWR' tclsh bench/vs_kit.tcl -templates ds333 -ext ds333=\$d/ext -out \$d/run ls_conv_lh_1"

# Parity with hd (issue 11): ds272's inverters and buffers at hd's area or less, mean delay no
# worse and leakage within 1.5x, cell by cell, at tt and ss (checks/kit_parity.tcl on the bench's
# results). Faults: the same results with one leakage made 2x hd's, and a LEF with one macro a
# site wider, must be caught.
# The cells are read from the README's claim ("the parity cells `...`"), so the claim and what
# make check proves are one list; a README claiming a cell that misses hd fails here.
PAR_CELLS=$(tests/readme_parity.sh README.md)
[ -n "$PAR_CELLS" ] || PAR_CELLS=no_parity_claim_in_README
HDLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
PAR="tclsh checks/kit_parity.tcl"
PAR_LEAKMAX=1.5
job vs_kit.ds272.kit_parity "rm -rf $VSK/parity && mkdir -p $VSK/parity && tclsh bench/vs_kit.tcl -templates ds272 -out $VSK/parity $PAR_CELLS > $VSK/parity/report.md \
 && $PAR $VSK/parity/results.tsv ds272 build/views/lef/ds272.lef $HDLEF ds272__ sky130_fd_sc_hd__ $PAR_LEAKMAX $PAR_CELLS"
# A README that also claims nand2_1 (5 sites against hd's 3) must be caught: the cell the copy's
# claim adds is measured and must miss hd's area.
job vs_kit.fault.readme_claims_nand2_1.kit_parity "d=$VSK/parity_claim; rm -rf \$d; mkdir -p \$d && sed 's/parity cells \`/parity cells \`nand2_1 /' README.md > \$d/README.md \
 && added=\$(for c in \$(tests/readme_parity.sh \$d/README.md); do [[ ' $PAR_CELLS ' == *\" \$c \"* ]] || echo \$c; done) && echo \"claimed in the copy: \$added\" && [ \"\$added\" = nand2_1 ] \
 && tclsh bench/vs_kit.tcl -templates ds272 -out \$d/run \$added > /dev/null \
 && expect_caught 'README claiming nand2_1 matches hd' 'MISSED: nand2_1 area' $PAR \$d/run/results.tsv ds272 build/views/lef/ds272.lef $HDLEF ds272__ sky130_fd_sc_hd__ $PAR_LEAKMAX \$added"
job vs_kit.fault.leak_2x.kit_parity "d=$VSK/parity_leak; rm -rf \$d; mkdir -p \$d && tclsh bench/vs_kit.tcl -templates ds272 -out \$d/run buf_1 > /dev/null \
 && awk -F'\t' -v OFS='\t' '\$1==\"buf_1\" && \$3==\"ds272\" && \$4 ~ /^leak[01]t\$/ { \$5 = \$5 * 2.5 } { print }' \$d/run/results.tsv > \$d/results.tsv \
 && ! cmp -s \$d/run/results.tsv \$d/results.tsv \
 && expect_caught 'buf_1 leakage 2.5x its own' 'KIT_PARITY ds272: FAIL' $PAR \$d/results.tsv ds272 build/views/lef/ds272.lef $HDLEF ds272__ sky130_fd_sc_hd__ $PAR_LEAKMAX buf_1"
job vs_kit.fault.wide_macro.kit_parity "d=$VSK/parity_wide; rm -rf \$d; mkdir -p \$d && tclsh bench/vs_kit.tcl -templates ds272 -out \$d/run inv_2 > /dev/null \
 && awk '/^MACRO ds272__inv_2\$/ {m=1} m && \$1==\"SIZE\" { \$2 = sprintf(\"%.3f\", \$2 + 0.46); m=0 } { print }' build/views/lef/ds272.lef > \$d/wide.lef \
 && ! cmp -s build/views/lef/ds272.lef \$d/wide.lef \
 && expect_caught 'inv_2 a site wider' 'KIT_PARITY ds272: FAIL' $PAR \$d/run/results.tsv ds272 \$d/wide.lef $HDLEF ds272__ sky130_fd_sc_hd__ $PAR_LEAKMAX inv_2"

# The parity limits themselves (issue 31), each just past (caught) and just inside (passes), on
# hd's figures as the bench measures them in the job (the first parity cell): ours set to hd's
# x a factor, every other figure inside its limit (tests/lib.sh parity_case): leakage at the
# limit +- 0.05x, mean delay 1.01x / 0.99x, area (our macro hd's size) 1.01x / 0.99x its width.
pc=${PAR_CELLS%% *}
for fe in "leakage $(awk -v m=$PAR_LEAKMAX 'BEGIN { print m + 0.05 }') caught" "leakage $(awk -v m=$PAR_LEAKMAX 'BEGIN { print m - 0.05 }') passes" \
          "delay 1.01 caught" "delay 0.99 passes" "area 1.01 caught" "area 0.99 passes"; do
    read -r fig f e <<< "$fe"
    job "vs_kit.$([ $e = caught ] && echo fault || echo inside).${fig}_x$f.kit_parity" parity_case $e $fig $f $pc $PAR_LEAKMAX
done

# ds333 against hs (issue 11 item 3): the bench measures hs's cells beside ours (tag hs; ds333's
# ratios are to hs). The figure itself is a row of reports/unmet.md (not met yet), so the checker
# is proven here on the bench's own results: ds333's delays and leakage set to 0.95x hs's must
# pass `-below ds333:hs`, and the same with the delays set equal to hs's (not below) or with
# the leakage 1.01x hs's must be caught.
HSLEF=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
HSPAR="tclsh checks/kit_parity.tcl -below"
hs_edit() {  # SCALE_DELAY SCALE_LEAK: ds333's tplh, tphl, leak0t, leak1t := hs's x scale
    echo "awk -F'\t' -v OFS='\t' -v sd=$1 -v sl=$2 'NR == FNR { if (\$3 == \"hs\") h[\$1 FS \$2 FS \$4] = \$5; next }
      \$3 == \"ds333\" && \$4 ~ /^(tplh|tphl)\$/ { \$5 = h[\$1 FS \$2 FS \$4] * sd }
      \$3 == \"ds333\" && \$4 ~ /^leak[01]t\$/ { \$5 = h[\$1 FS \$2 FS \$4] * sl } { print }'"
}
job vs_kit.ds333_hs.parity_selftest "d=$VSK/hs; rm -rf \$d; mkdir -p \$d && tclsh bench/vs_kit.tcl -templates ds333 -out \$d/run inv_2 > \$d/report.md \
 && grep -q '^| inv_2 | \*\*kit\*\* sky130_fd_sc_hs__inv_2 |' \$d/report.md \
 && $(hs_edit 0.95 0.95) \$d/run/results.tsv \$d/run/results.tsv > \$d/ok.tsv \
 && $HSPAR \$d/ok.tsv ds333:hs build/views/lef/ds333.lef $HSLEF ds333__ sky130_fd_sc_hs__ 1.0 inv_2 \
 && $(hs_edit 1.0 0.95) \$d/run/results.tsv \$d/run/results.tsv > \$d/equal.tsv \
 && expect_caught 'delay equal to hs (not below)' 'KIT_PARITY ds333: FAIL' $HSPAR \$d/equal.tsv ds333:hs build/views/lef/ds333.lef $HSLEF ds333__ sky130_fd_sc_hs__ 1.0 inv_2 \
 && $(hs_edit 0.95 1.01) \$d/run/results.tsv \$d/run/results.tsv > \$d/leak.tsv \
 && expect_caught 'leakage 1.01x hs' 'KIT_PARITY ds333: FAIL' $HSPAR \$d/leak.tsv ds333:hs build/views/lef/ds333.lef $HSLEF ds333__ sky130_fd_sc_hs__ 1.0 inv_2"

# Multi-input gates (issue 13 item 2): a21oi_1 in ds272 arc by arc. Every arc's numbers (7 per
# arc: A1, A2, B1) and the leakage of every input state (8, VPWR and VPWR + VPB) of ours and hd
# must be in results.tsv for both corners, the means too, and the report must list the three arcs.
VSK_GATE_NEED=$(for c in tt ss; do for tag in ds272 kit; do
    for qn in tplh tphl trise tfall cin cload energy; do printf '%s ' "$c:$tag:$qn"; for x in A1 A2 B1; do printf '%s ' "$c:$tag:$qn.$x"; done; done
    printf '%s ' "$c:$tag:leak" "$c:$tag:leakt"
    for st in 000 001 010 011 100 101 110 111; do printf '%s ' "$c:$tag:leak.$st" "$c:$tag:leakt.$st"; done
done; done)
job vs_kit.ds272.a21oi_1.sanity "rm -rf $VSK/gate && mkdir -p $VSK/gate && tclsh bench/vs_kit.tcl -templates ds272 -out $VSK/gate a21oi_1 > $VSK/gate/report.md \
 && $(vsk_need "$VSK_GATE_NEED" a21oi_1 $VSK/gate/results.tsv) \
 && [ \$(grep -c '^| a21oi_1 | A1 (A2=1, B1=0) |' $VSK/gate/report.md) -eq 2 ] \
 && [ \$(grep -c '^| a21oi_1 | B1 (A1=0, A2=0) |' $VSK/gate/report.md) -eq 2 ] \
 && echo 'vs_kit a21oi_1 ds272: every arc and state present'"
# Damaged copy of ds272__a21oi_1_pex.spice: B1's NMOS drain cut off Y, so Y cannot fall when B1
# rises (the B1 arc, and the DC states with B1 = 1 alone): the bench must stop.
vs_kit_fault gate_arc_open 'vs_kit: FAIL: a21oi_1 (tt|ss) ds272: (output v[0-2] = .* with B1 switching|DC output)' \
    "awk '/^X/ && /nfet_01v8/ { g = 0; for (i = 2; i <= NF; i++) if (\$i == \"B1\") g = 1; if (g) for (i = 2; i <= NF; i++) if (\$i == \"Y\") \$i = \"Y_cut\" } { print }'" a21oi_1
