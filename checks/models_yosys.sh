#!/usr/bin/env bash
# Yosys reads every behavioural model, with and without USE_POWER_PINS, and each module is
# named after its cell and has the cell's signal pins (plus VDDL, a power pin, on level shifters).
# No model carries a delay (or a parameter) of its own: a cell's timing is its Liberty's, applied
# by an SDF or STA, and one number in a model would hold for no template and no corner.
# Usage: checks/models_yosys.sh CELLS_DIR CELL...   (models at CELLS_DIR/<cell>/model.v)    Prints "MODELS: N read ok" or "MODELS: FAIL (...)".
set -u
dir=$1; shift
fail() { echo "MODELS: FAIL ($*)"; exit 1; }
[ $# -gt 0 ] || fail "no cells given"
for c in "$@"; do
    m=$dir/$c/model.v
    d=$(tclsh <(echo 'source sim/sim.tcl; lassign $argv m c; puts [regexp -all -inline {#[^;\n]*} [sim::verilog_module $m $c]]') "$m" "$c") \
        || fail "cannot read module $c in $m"
    [ -z "$d" ] || fail "$m: a delay of its own ($d): timing comes from the Liberty"
done
for def in "" "-DUSE_POWER_PINS"; do
    for c in "$@"; do
        m=$dir/$c/model.v
        [ -s "$m" ] || fail "no model $m"
        out=$(yosys -q -p "read_verilog $def $m; hierarchy -top $c; proc; write_json -" 2>&1) || fail "yosys on $m $def: $(echo "$out" | grep -i error | head -1)"
        want=$(tclsh tests/signal_pins.tcl cells/$c/layout.tcl)
        [ -n "$def" ] && want="$want $(tclsh tests/signal_pins.tcl cells/$c/layout.tcl supply)"
        # the JSON from its first line on (yosys warns before it: a latch model's inferred latch)
        got=$(echo "$out" | sed -n '/^{/,$p' | python3 -c 'import json,sys; m=json.load(sys.stdin)["modules"]; print(" ".join(sorted(list(m.values())[0]["ports"])))')
        [ "$got" = "$(echo $want | tr ' ' '\n' | sort | tr '\n' ' ' | sed 's/ $//')" ] || fail "$m $def ports '$got', cell pins '$want'"
    done
done
echo "MODELS: $# read ok (with and without USE_POWER_PINS)"
