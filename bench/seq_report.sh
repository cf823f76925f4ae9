#!/usr/bin/env bash
# reports/sequentials.md: our dfxtp_1 (both rows) against the kit's hd and hs dfxtp_1 on one
# bench (bench/seq_vs_kit.tcl; issue 14 item 6). Extracts the kit cells (C only), characterizes
# them at tt with our characterizer (about 10 min each, run side by side), runs the energy bench
# on all four. Ours: the committed views/lib tt Liberty and build/<T>/ext (run `make` first).
# usage: bench/seq_report.sh > reports/sequentials.md
set -eu
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}" "${FLOW_HOME:=/opt/orfs/flow}"; export PDK_ROOT
out=build/seq_report; mkdir -p $out
HD_LEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
HS_LEF=$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
bench/extract_kit_cell.sh sky130_fd_sc_hd__dfxtp_1 $out/hd/ext > /dev/null
KIT_GDS=$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds bench/extract_kit_cell.sh sky130_fd_sc_hs__dfxtp_1 $out/hs/ext > /dev/null
for k in hd hs; do
    c=sky130_fd_sc_${k}__dfxtp_1; lef=$([ $k = hd ] && echo $HD_LEF || echo $HS_LEF)
    tclsh views/liberty/characterize.tcl cell kit dfxtp_1 tt $out/$k pex=$PWD/$out/$k/ext/$c.spice lef=$lef name=$c subckt=$c > $out/$k.log 2>&1 &
done
wait
for k in hd hs; do [ -s $out/$k/dfxtp_1.lib ] || { echo "kit $k not characterized, see $out/$k.log" >&2; exit 1; }; done
tclsh bench/seq_energy.tcl tt $out/energy \
    ds272=build/ds272/ext/ds272__dfxtp_1_pex.spice:ds272__dfxtp_1 ds333=build/ds333/ext/ds333__dfxtp_1_pex.spice:ds333__dfxtp_1 \
    hd=$out/hd/ext/sky130_fd_sc_hd__dfxtp_1.spice:sky130_fd_sc_hd__dfxtp_1 hs=$out/hs/ext/sky130_fd_sc_hs__dfxtp_1.spice:sky130_fd_sc_hs__dfxtp_1 > $out/energy.log
tclsh bench/seq_vs_kit.tcl views/lib/ds272_tt_025C_1v80.lib views/lib/ds333_tt_025C_1v80.lib $out/hd/dfxtp_1.lib $out/hs/dfxtp_1.lib $out/energy.log
echo "Commands (from the repository root, after \`make\`): \`bench/seq_report.sh > reports/sequentials.md\`;"
echo "the energy alone: \`tclsh bench/seq_energy.tcl tt OUTDIR LABEL=PEX:SUBCKT ...\` (as in bench/seq_report.sh)."
# The dynamic sequentials' margin benches (issue 14 item 3): every cell whose manifest states
# limits, in both rows, at tt, ss 100 C, ss -40 C and ff -40 C (bench/sequentials.tcl; about 15 min).
dyn=$(for c in $(tclsh tcl/cells.tcl list seq); do tclsh tcl/cells.tcl get $c limits > /dev/null 2>&1 && echo $c; done)
echo; echo "## Dynamic sequentials: margin benches after extraction"; echo
echo "Made by \`tclsh bench/sequentials.tcl -src T CELL...\` (its header says what each bench does) for"
echo "$(echo $dyn | sed 's/ /, /g'), in both rows; \`make check\` proves each manifest's limits (jobs"
echo "\`<T>.<cell>.limits\`: \`tclsh bench/sequentials.tcl -src T -check 1 CELL\`)."
for t in ds272 ds333; do tclsh bench/sequentials.tcl -src $t -out $out/dyn $dyn; done
