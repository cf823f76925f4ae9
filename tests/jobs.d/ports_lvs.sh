# Port order and LVS device tolerance (issue 31).
# Every view of every cell lists its ports in the cell's canonical order (its layout.tcl pins:
# checks/port_order.tcl); a Verilog model and a LEF view with two ports swapped must be caught.
# LVS (checks/lvs.sh) holds the schematic's .subckt line to the layout netlist's port order, as
# netgen alone pairs ports by name: two ports swapped there alone must be caught, on several
# cells. netgen's sky130A setup allows 1 % on a MOSFET's or resistor's W and L: one device's W
# or L just past it (x1.015, x0.985; L x1.013, x0.987) must fail LVS, just inside (x1.005,
# x0.995) match; a device of parallel fingers is scaled with its fingers (checks/view_faults.tcl).
for t in $TEMPLATES; do
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    job "$t.port_order" tclsh checks/port_order.tcl $t $CELLS
    # two ports swapped on the .subckt line alone: signal pins of a gate, a flop's data and clear,
    # a tie's two outputs, a shifter's two supplies
    for cp in nand2_1:A:B dfrtp_1:D:RESET_B conb_1:HI:LO ls_conv_lh_1:VDDL:VPWR; do
        IFS=: read -r c a b <<< "$cp"
        [ -d cells/$c ] && job "$t.fault.${c}_ports_${a}_${b}_swapped.lvs" lvs_sch_case caught $t $c ports $a $b
    done
    if [ -d cells/nand2_1 ]; then
        for f in 1.015 0.985; do job "$t.fault.nand2_1_w_x$f.lvs"  lvs_sch_case caught $t nand2_1 scale XMNA w $f; done
        for f in 1.013 0.987; do job "$t.fault.nand2_1_l_x$f.lvs"  lvs_sch_case caught $t nand2_1 scale XMPA l $f; done
        for f in 1.005 0.995; do
            job "$t.inside.nand2_1_w_x$f.lvs" lvs_sch_case passes $t nand2_1 scale XMNA w $f
            job "$t.inside.nand2_1_l_x$f.lvs" lvs_sch_case passes $t nand2_1 scale XMPA l $f
        done
    fi
    # four fingers in parallel (netgen merges them: the W it compares is their sum), and a resistor
    [ -d cells/inv_4 ] && job "$t.fault.inv_4_w_x1.015.lvs" lvs_sch_case caught $t inv_4 scale XMN2 w 1.015
    [ -d cells/inv_4 ] && job "$t.inside.inv_4_w_x1.005.lvs" lvs_sch_case passes $t inv_4 scale XMN2 w 1.005
    [ -d cells/conb_1 ] && job "$t.fault.conb_1_l_x1.013.lvs" lvs_sch_case caught $t conb_1 scale XR0 l 1.013
    [ -d cells/conb_1 ] && job "$t.inside.conb_1_l_x1.005.lvs" lvs_sch_case passes $t conb_1 scale XR0 l 1.005
done
# A Verilog model and a LEF view each with two ports swapped (a copy made here) must be caught.
t=${TEMPLATES%% *}; p=$(tclsh tcl/query.tcl templates/$t.tcl prefix); pd=build/faults/ports
[ -d cells/nand2_1 ] && job "$t.fault.model_ports_swapped.port_order" "mkdir -p $pd && tclsh checks/view_faults.tcl verilog cells/nand2_1/model.v $pd/nand2_1.v nand2_1 A B \
 && expect_caught 'nand2_1 model with A and B swapped' 'PORTS $t nand2_1: FAIL \(Verilog' tclsh checks/port_order.tcl -model nand2_1=$pd/nand2_1.v $t nand2_1"
[ -d cells/dfrtp_1 ] && job "$t.fault.lef_pins_swapped.port_order" "mkdir -p $pd && tclsh checks/view_faults.tcl lef_pins build/views/lef/$t.lef $pd/$t.lef ${p}dfrtp_1 CLK D \
 && expect_caught 'dfrtp_1 LEF with CLK and D swapped' 'PORTS $t dfrtp_1: FAIL \(LEF' tclsh checks/port_order.tcl -lef $pd/$t.lef $t dfrtp_1"
