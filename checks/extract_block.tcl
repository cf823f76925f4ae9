# Magic: flat LVS netlist of a routed block read from GDS (driven by lvs_block.sh through env:
# DS_GDS, DS_TOP, DS_OUT). Flat, so the nodes a cell ties inside (a tap's VPWR and nwell)
# are one net, as they are on silicon; cwd is a fresh scratch folder.
set gds $::env(DS_GDS); set top $::env(DS_TOP)
gds read $gds
if {[cellname list exists $top] eq "0"} { puts "EXTRACT-ERROR: no cell $top in $gds"; quit -noprompt }
load $top
select top cell
# Devices and connectivity only: LVS reads no parasitic. With them (capacitance, coupling across
# the routed nets) the ds272 test block took 30 s against 1.3 s, for the same netlist.
foreach opt {capacitance coupling resistance adjust} { extract no $opt }
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $::env(DS_OUT)
quit -noprompt
