# LEF views (views/lef/make_lef.tcl -> build/views/lef/T.lef, committed as views/lef/T.lef):
# read by OpenROAD after the kit's tech LEF, checked against the layout (shapes; antenna areas
# against the extraction: checks/lef_antenna.tcl), equal to the committed copy, deterministic;
# and damaged copies (tests/cases/lef_fault.sh) caught.
for t in $TEMPLATES; do
    job "$t.lef.openroad"    checks/lef_openroad.sh build/views/lef/$t.lef templates/$t.tcl $L/$t.lef
    job "$t.lef.vs_gds"      $PYTHON checks/lef_vs_gds.py build/views/lef/$t.lef build/$t/cells
    job "$t.lef.committed"   checks/lef_compare.sh views/lef/$t.lef build/views/lef/$t.lef
    job "$t.lef.antenna"     tclsh checks/lef_antenna.tcl build/views/lef/$t.lef build/$t/ext
    # case c-02-liberty-entries f: every ANTENNAGATEAREA doubled; the 1 % limit on both sides
    # (every gate area, every diffusion area)
    job "$t.fault.lef_antenna_gate_x2" tests/cases/lef_fault.sh antenna $t "'*'" "'*'" ANTENNAGATEAREA 2 caught
    for fig in ANTENNAGATEAREA ANTENNADIFFAREA; do
        for f in 1.02 0.98; do job "$t.fault.lef_${fig,,}_x$f" tests/cases/lef_fault.sh antenna $t "'*'" "'*'" $fig $f caught; done
        for f in 1.005 0.995; do job "$t.inside.lef_${fig,,}_x$f" tests/cases/lef_fault.sh antenna $t "'*'" "'*'" $fig $f passes; done
    done
    job "$t.lef.determinism" tests/cases/lef_determinism.sh $t $CELLS
    for f in pin_moved pin_cut obs_off cut_dropped tap_merged bad_layer kit_site site_size one_byte short_vddl; do
        job "$t.fault.lef_$f" tests/cases/lef_fault.sh $f $t
    done
done
