#!/bin/sh
# Wrapper: sim_vs_model PEX_SPICE SUBCKT VERILOG_MODEL MODULE CORNER OUTDIR [key=value ...]
# See checks/sim_vs_model.tcl for the options.
exec tclsh "$(dirname "$0")/sim_vs_model.tcl" "$@"
