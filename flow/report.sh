#!/usr/bin/env bash
# reports/block.md: the blocks on each row height, side by side, from the summaries that
# flow/run_block.sh (and flow/kit_ref.sh for the kit's reference row) wrote:
#   flow/report.sh BLOCKDIR... > reports/block.md     (Makefile: make reports/block.md)
# Each summary's `design` (block, dual, gcd) puts it in its table; gcd's table also takes the
# kit's reference runs (build/kitref/T). Fails (writing nothing usable) if a summary is missing,
# did not pass, or lacks a number one of our blocks must have.
set -u
[ $# -ge 1 ] || { echo "usage: $0 BLOCKDIR..." >&2; exit 2; }
die() { echo "report: $*" >&2; exit 1; }
# A gcd run on our cells may fail (it is no make check job; reports/unmet.md): it is shown
# with its status; every other run must have passed.
for d in "$@"; do
    [ -s "$d/summary.txt" ] || die "no $d/summary.txt (run flow/run_block.sh or flow/kit_ref.sh)"
    grep -qx 'status PASS' "$d/summary.txt" && continue
    [[ $d != *kitref* ]] && grep -q '^design gcd' "$d/summary.txt" && grep -q '^status FAIL' "$d/summary.txt" && continue
    die "$d did not pass: $(grep '^status' "$d/summary.txt")"
done
has() { awk -v k="$2" '$1 == k { f = 1 } END { exit !f }' "$1/summary.txt"; }
get() {  # DIR KEY: our runs must have it; a kit reference run may not (printed as n/a)
    local v; v=$(awk -v k="$2" '$1 == k { $1 = ""; sub(/^ /, ""); print; exit }' "$1/summary.txt")
    if [ -z "$v" ]; then kitref "$1" && { echo "n/a"; return; }; die "no '$2' in $1/summary.txt"; fi
    echo "$v"
}
kitref() { [[ $1 == *kitref* ]]; }
enditer() { if has $1 drt_end_iter; then get $1 drt_end_iter; else echo "no (ran to the end)"; fi; }
design() { awk '$1 == "design" { print $2; exit }' "$1/summary.txt"; }
inst()  { kitref $1 && { get $1 instances; return; }
          echo "$(get $1 instances) ($(get $1 instances_logic) logic, $(get $1 instances_tap) tap, $(get $1 instances_fill) fill)"; }
core()  { kitref $1 && { get $1 core_area; return; }; echo "$(get $1 core_area) ($(get $1 core_w) x $(get $1 core_h))"; }
pa()    { echo "$(get $1 pin_access_warnings) ($(get $1 pins_no_access) of $(get $1 pins) pins without an access point)"; }
slack() { kitref $1 && { get $1 worst_slack; return; }; echo "$(get $1 worst_slack) (clock $(get $1 clock_period) ns)"; }
util()  { kitref $1 && { get $1 util_logic; return; }
          local u="$(get $1 util_logic) (with taps $(get $1 util_with_taps); target $(get $1 util_target))"
          has $1 util_band && u="$u; VDDL band $(get $1 util_band), VPWR rows $(get $1 util_vpwr_rows)"
          echo "$u"; }
total() { kitref $1 && { get $1 time_orfs; return; }
          awk '$1 ~ /^time_(synth|openroad|merge|sta_domains)$/ { s += $2 } $1 ~ /^time_(drc_magic|drc_klayout|lvs)$/ { if ($2 > m) m = $2 }
               END { printf "%.1f", s + m }' "$1/summary.txt"; }
masters() { awk '$1 ~ /^master_/ { n = $1; sub(/^master_[^_]*__/, "", n); printf "%s%s %s", sep, n, $2; sep = ", " }' "$1/summary.txt"; }
table() {  # DIR...: one table, a column per run
    local dirs=("$@") hdr="| |" sep="|---|" d t
    for d in "${dirs[@]}"; do
        t=$(get "$d" template)
        if kitref "$d"; then hdr="$hdr $t |"; else hdr="$hdr $t ($(tclsh tcl/query.tcl templates/$t.tcl height) um rows) |"; fi
        sep="$sep---|"
    done
    echo "$hdr"; echo "$sep"
    row()  { local line="| $1 |" d; for d in "${dirs[@]}"; do line="$line $(get "$d" "$2") |"; done; echo "$line"; }
    rowf() { local line="| $1 |" d; for d in "${dirs[@]}"; do line="$line $($2 "$d") |"; done; echo "$line"; }
    # a row only some runs have: shown if any has it, "-" where a run has none (it stopped before)
    rowo() {
        local d any=0 line="| $1 |"
        for d in "${dirs[@]}"; do has "$d" "$2" && any=1; done
        [ $any = 1 ] || return 0
        for d in "${dirs[@]}"; do if has "$d" "$2"; then line="$line $(get "$d" "$2") |"; else line="$line - |"; fi; done
        echo "$line"
    }
    row "Status" status
    rowo "Liberty" liberty
    rowo "Liberty of the VDDL domain's cells" liberty_vddl
    rowo "Level shifters" level_shifters
    rowo "Domains" domains
    rowo "Domain crossings (checks/domain_cross.tcl)" domain_cross
    rowo "Cells left out (no router access, flow/platform.tcl)" no_access
    rowo "Row cells of the library in the routed block (checks/block_cells.tcl)" block_cells
    rowf "Instances" inst
    has "${dirs[0]}" master_ && true
    [ -n "$(masters "${dirs[0]}")" ] && rowf "Logic cells by master" masters
    rowo "Flip-flops" flops
    rowo "Clock tree (CTS)" cts
    rowf "Utilization, logic cells / core (%)" util
    rowf "Core area (um^2)" core
    row "Detailed-route DRC violations" route_drc
    for d in "${dirs[@]}"; do has "$d" drt_end_iter && { rowf "Router stopped early (for this report), after iteration" enditer; break; }; done
    rowf "drt pin-access warnings" pa
    row "Wirelength (um)" wirelength
    row "Vias" vias
    rowf "Worst setup slack (ns)" slack
    rowo "Worst setup slack across both domains, VDDL cells at 1.20 V (ns)" worst_slack_domains
    rowo "Worst hold slack across both domains (ns)" worst_hold_slack_domains
    rowo "Worst setup slack through a shifter (ns)" worst_slack_through_shifter
    row "Power, OpenSTA on the tt (1.80 V) Liberty for every cell, inputs toggling 0.1 per cycle (mW)" power_mw
    rowo "Magic drc(full) errors, merged GDS" drc_magic
    rowo "KLayout kit deck errors (feol, beol, offgrid)" drc_klayout
    rowo "netgen LVS, extracted vs routed Verilog" lvs
    for s in synth floorplan pdn place cts fill groute droute sta; do rowo "Time: $s (s)" time_$s; done
    rowo "Time: OpenROAD in all (s)" time_openroad
    rowo "Time: ORFS in all (s)" time_orfs
    for s in sta_domains merge drc_magic drc_klayout lvs; do rowo "Time: $s (s)" time_$s; done
    kitref "${dirs[0]}" || rowf "Time: whole flow, sign-off checks in parallel (s); ORFS: its whole flow" total
}
blocks=(); duals=(); gcds=(); refs=()
for d in "$@"; do
    if kitref "$d"; then refs+=("$d"); continue; fi
    case $(design "$d") in dual) duals+=("$d") ;; gcd) gcds+=("$d") ;; *) blocks+=("$d") ;; esac
done

cat <<EOF
# Blocks routed and signed off on both row heights

Produced by \`flow/report.sh $*\` (Makefile: \`make reports/block.md\`) from the summaries that
\`flow/run_block.sh TEMPLATE DIR\` (\`DS_DESIGN=block|dual|gcd\`) and \`flow/kit_ref.sh\` write.
Tech LEF read: the kit's \`sky130_fd_sc_hd__nom.tlef\`; cells: \`views/lef/<T>.lef\`; timing and power:
OpenSTA on our tt Liberty (\`views/lib/<T>_tt_025C_1v80.lib\`), wire RC of met2 (signals) and met3 (clock)
on the global routes, inputs driven by buf_1, outputs loaded with 5 fF, default activities (inputs toggle
0.1 per cycle). Sign-off runs on our cells' GDS merged into the routed DEF by Magic (\`flow/merge.sh\`);
LVS compares Magic's flat extraction with the routed Verilog whose cells are our schematics
(\`checks/lvs_block.sh\`). No kit cell is in any of our blocks. Stage times are wall-clock seconds on a
machine shared with other builds (OpenROAD one thread in \`make check\`, more with DS_THREADS): compare
them within a table with care.

EOF
if [ ${#blocks[@]} -gt 0 ]; then
cat <<EOF
## The test block (release 1)

\`flow/design/block.v\`: a 32-bit bus through 16 repeater stages with bit permutations (buf_1, inv_1, inv_2,
buf_4, inv_4), 8 tie outputs (conb_1) and two level shifters ls_conv_lh_1 fed by VDDL on a met2 stripe of its
own, both upright, two rows apart (\`flow/vddl.tcl\`); combinational, timed against a virtual clock. Every other cell is in ds_dual (below).

EOF
table "${blocks[@]}"
echo
fi
if [ ${#duals[@]} -gt 0 ]; then
cat <<EOF
## The two-supply block ds_dual

\`flow/design/dual.tcl\` writes it from the manifests, so that it holds every row cell of the library
(\`checks/block_cells.tcl\` asserts it on the routed DEF and Verilog): in the VDDL domain an 8-bit adder and one
instance of every logic cell, their outputs folded by XOR onto the crossings, each through the strongest
buffer; each crossing through a level shifter, every shifter cell in one pair; in the VPWR domain one instance
of every sequential cell (each pulsed latch with a pulse generator of its own, the clear through a reset
register taken on the falling clock edge), a 4-bit register ring of the plain flip-flop, the tie, and a clock
tree from clkbuf_1/clkbuf_4 by OpenROAD's CTS; taps and fills by the flow. \`flow/domains.tcl\`: the VDDL band (an
OpenROAD voltage domain over the bottom rows, fenced; its VPWR/VPB on VDDL; VDDL/VGND followpins and met4
straps, VDDL pin on met4), two gap rows, the shelf (the shifters in pairs, each pair at one x in two upright
rows with fill between, one met3 stub per pair from both VDDL pins to the band's top VDDL rail), the VPWR core rows (VPWR/VGND grid, pins on met5); VGND joined
across the gap by met2 bars. Domain STA: \`flow/sta_domains.tcl\` (the VDDL cells on the tt_lv Liberty,
1.20 V, \`build/views/lib/<T>_tt_025C_1v20.lib\`; the rest at 1.80 V) on the global-route SPEF.
Cells left out would be those the router cannot reach (\`flow/platform.tcl\` no_access, empty; a row of reports/unmet.md each).

EOF
table "${duals[@]}"
echo
fi
if [ ${#gcds[@]} -gt 0 ]; then
cat <<EOF
## ORFS's gcd on our cells alone, beside the kit's platforms

\`\$FLOW_HOME/designs/src/gcd/gcd.v\` (a design none of us wrote), mapped by Yosys onto our Liberty alone
(flip-flops onto dfxtp_1, \`flow/synth.tcl\`), placed, CTS'd from our clkbuf cells (flip-flops padded 2 sites
each side for the router), routed and signed off by our flow at the same utilization and clock on both row
heights. The last columns: the same gcd by ORFS's own flow on the kit's sky130hd and sky130hs platforms
(kit cells, ORFS's synthesis, resizing and repair; \`flow/kit_ref.sh\` at the same utilization target and
clock; ORFS's own numbers from its 6_report.json and route log: utilization is ORFS's instance utilization,
slack and power after its repair at ORFS's default corner).

EOF
table "${gcds[@]}" "${refs[@]}"
fi
