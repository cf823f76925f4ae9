# Test block (flow/): the same netlist routed on each row height and signed off
# (route DRC 0, Magic drc(full) 0, KLayout kit deck 0, LVS match), then damaged copies of
# the routed block, made at test time under build/block/faults/T/, each caught by its gate.
# The clean job signs off the same routed block its faults damage (tests/lib.sh routed_base:
# routed once per template and test run, under a lock; BLOCK_REF: rebuilt in every run).
for t in $TEMPLATES; do
    job "block.$t" "base=\$(BLOCK_REF=$J routed_base $t block) || { echo \"\$base\"; exit 2; }; DS_ROUTED=\$base flow/run_block.sh $t build/block/$t"
    for fc in shift.drc_magic shift.drc_klayout shift.lvs cut.lvs no_taps.drc_magic swap.lvs drt_early.route; do
        job "block.$t.fault.$fc" BLOCK_REF=$J flow/fault_block.sh $t ${fc%%.*} ${fc#*.}
    done
    # The VDDL delivery, once the library has the level shifter.
    p=$(tclsh tcl/query.tcl templates/$t.tcl prefix)
    if grep -q "^MACRO ${p}ls_conv_lh_1\$" views/lef/$t.lef; then
        job "block.$t.fault.vddl_off.lvs" BLOCK_REF=$J flow/fault_block.sh $t vddl_off lvs
    fi
done
# The two-supply block (flow/design/dual.tcl, flow/domains.tcl): a VDDL band and the VPWR core,
# every crossing through a level shifter, every row cell of the library in it (the manifests'
# cells: checks/block_cells.tcl on the routed DEF and Verilog), signed off as above plus the
# domain-crossing check and OpenSTA across both domains (VDDL cells on the tt_lv Liberty).
# Faults: a shifter taken out of a crossing (caught by checks/domain_cross.tcl), a VDDL cell put
# on VPWR (caught by LVS), the routed netlist without its rarest cell and the routed DEF
# without its narrowest fill cell (caught by checks/block_cells.tcl).
for t in $TEMPLATES; do
    job "block.dual.$t" "base=\$(BLOCK_REF=$J routed_base $t dual) || { echo \"\$base\"; exit 2; }; DS_DESIGN=dual DS_ROUTED=\$base flow/run_block.sh $t build/block/dual_$t"
    for fc in unshift.domain_cross lo_on_vpwr.lvs drop_master.block_cells drop_fill.block_cells; do
        job "block.dual.$t.fault.$fc" BLOCK_REF=$J DS_DESIGN=dual flow/fault_block.sh $t ${fc%%.*} ${fc#*.}
    done
    # Orientations (issue 28): a shifter bound to upright rows turned FS where it stands, moved
    # into the mirrored row above as FS (its row agrees; only its LEF SYMMETRY forbids it), and
    # its tap cell (SYMMETRY X Y) turned FS in its upright row: caught by checks/orient_lef.tcl
    # (the first also by the stacking rule).
    for fc in turn_fs.orient fs_row.orient free_fs.orient turn_fs.stacking; do
        job "block.dual.$t.fault.$fc" BLOCK_REF=$J DS_DESIGN=dual flow/fault_block.sh $t ${fc%%.*} ${fc#*.}
    done
done
# Every check that reads a placed DEF (tcl/def.tcl) fails on a garbled one (issue 29): the routed
# two-supply DEF with its COMPONENTS section cut short, its count one off, a placement point
# without its y, a placement removed (flow/damage.py), the four in one job per check. The
# reader is one for all templates: the first template's block.
t0=${TEMPLATES%% *}
for c in orient stacking block_cells kit_neighbours; do
    job "block.dual.$t0.fault.garbled.$c" BLOCK_REF=$J DS_DESIGN=dual flow/fault_block.sh $t0 garbled $c
done
# ORFS's gcd (a design none of us wrote) on our cells alone (DS_DESIGN=gcd: its 35 flip-flops on
# dfxtp_1, CTS from our clkbuf cells), signed off as the test block; about 2 min each.
for t in $TEMPLATES; do
    job "block.gcd.$t" DS_DESIGN=gcd flow/run_block.sh $t build/block/gcd_$t
done
