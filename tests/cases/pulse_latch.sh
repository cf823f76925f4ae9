#!/usr/bin/env bash
# pulse_latch.sh MODELS_DIR PULSEGEN LATCH OUT: the pulse generator's behavioural model drives the
# latch's (Icarus, tests/cases/pulse_latch_tb.v); the latch must take D at each rising clock
# and hold between edges. Pins from the manifests. Prints "PULSE_LATCH: ok" or "... FAIL".
set -u
dir=$1 pg=$2 lat=$3 out=$4
mkdir -p "$out"
c() { tclsh tcl/cells.tcl "$@"; }
defs="-DPG=$pg -DPG_CLK=$(c clock $pg) -DPG_OUT=$(c out $pg) -DLAT=$lat -DLAT_EN=$(c clock $lat) -DLAT_D=$(c data $lat) -DLAT_Q=$(c out $lat)"
iverilog -g2012 -o "$out/tb.vvp" $defs tests/cases/pulse_latch_tb.v "$dir/$pg/model.v" "$dir/$lat/model.v" > "$out/iverilog.log" 2>&1 \
    || { cat "$out/iverilog.log"; echo "PULSE_LATCH: FAIL (iverilog)"; exit 1; }
r=$(vvp -n "$out/tb.vvp" 2>&1 | grep -v "finish called"); echo "$r"
grep -q '^PULSE_LATCH: ok' <<< "$r"
