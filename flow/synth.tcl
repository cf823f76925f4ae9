# Yosys (yosys -c flow/synth.tcl): map flow/design/block.v onto one template's Liberty.
# env: DS_PREFIX (cell prefix), DS_LIB (Liberty), DS_SRC (Verilog), DS_OUT (netlist to write),
#      DS_DEFS (optional defines), DS_CELLS (cells that must each appear at least once, without prefix).
set p $::env(DS_PREFIX); set lib $::env(DS_LIB)
yosys read_liberty -lib $lib
# DS_DEFS: extra defines (-DLS adds the level shifters once the library has them).
set defs [expr {[info exists ::env(DS_DEFS)] ? $::env(DS_DEFS) : ""}]
yosys read_verilog -DP=$p {*}$defs $::env(DS_SRC)
yosys hierarchy -check -top ds_block
yosys synth -flatten -top ds_block
# The behavioural inversions go to the Liberty's inverters; constants to the tie cell (one per bit).
yosys abc -liberty $lib
source [file join [file dirname [file normalize [info script]]] platform.tcl]
set tie [dict get [platform::roles $p] tie]
yosys hilomap -hicell $tie HI -locell $tie LO
yosys opt_clean -purge
# Plain names (generate-block names hold dots and brackets that DEF, Magic and netgen
# each escape in their own way): every cell and internal net gets a short enumerated name.
yosys rename -hide w:* i:* o:* %u %d
yosys rename -hide c:*
yosys rename -enumerate -pattern n_% w:* i:* o:* %u %d
yosys rename -enumerate -pattern u_% c:*
yosys check -assert
yosys tee -o $::env(DS_OUT).stat stat -liberty $lib
# Every cell the block is meant to exercise must really be in the netlist.
foreach c $::env(DS_CELLS) { yosys select -assert-min 1 t:$p$c }
# Nothing left unmapped (only our cells).
yosys select -assert-none t:* t:$p* %d
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(DS_OUT)
