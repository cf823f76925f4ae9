# Threshold flavours and gate lengths (tests/cases/flavour_inv: lvt PMOS at L 0.35 and lvt NMOS
# overriding the template) from the format through DRC to LVS in every template; the same with
# its schematic's PMOS made standard-Vt must be caught by LVS.
for t in $TEMPLATES; do
    job "$t.flavour_inv" tests/cases/flavour_inv.sh $t
    job "$t.fault.flavour_standard.lvs" "expect_caught 'standard PMOS in the schematic of an lvt layout' 'FLAVOUR $t: FAIL \(LVS\)' tests/cases/flavour_inv.sh $t standard"
done
# The kit abutment array (checks/kit_rows.tcl) must catch an inv_1 without the threshold band
# the kit draws (ds272: hd's hvtp) and one with its implants cut back 0.1 um at the rails.
# KIT_LIBS: TEMPLATE:KITLIB:GDS:LEF per template (Makefile).
for kl in ${KIT_LIBS:-}; do
    IFS=: read -r t kit kgds klef <<< "$kl"
    faults="implant_cut"
    [ -n "$(tclsh tcl/query.tcl templates/$t.tcl vt pfet band 2>/dev/null)$(tclsh tcl/query.tcl templates/$t.tcl vt nfet band 2>/dev/null)" ] && faults="$faults no_vt_band"
    for f in $faults; do
        job "$t.fault.$f.kit_abut" tests/cases/kit_abut_fault.sh $t $kit $kgds $klef $f
    done
done
