# Each stated limit of the pin-access and DC gates just past (must be caught) and just inside
# (must pass), on each side the gate has (issue 31); the damages are sized from the clean cell at
# test time, so they stay "just" past or inside whatever the cell becomes:
#   pin access >= PIN_ACCESS_MIN (2) hit points: inv_1's Y cut down to exactly 1 and to exactly 2
#              (checks/pin_access_faults.py);
#   conb_1 within 10 mV of its rail at 100 uA: HI and LO each at 1.05x and 0.95x the limit (a
#              series resistor from the clean drop: checks/dc_faults.tcl);
#   tap and fill < 1 nA between the rails: a resistor across them giving 1.05x and 0.95x, the
#              clean leakage included;
#   the model check's full swing (a 1 at >= 90 % of VPWR, a 0 at <= 10 %): inv_1's Y settling
#              at 0.89 / 0.91 x VPWR when high and 0.11 / 0.09 x VPWR when low (a resistor to
#              the other rail, sized by a DC sweep of the clean cell: checks/swing_faults.tcl).
for t in $TEMPLATES; do
    job "$t.fault.inv_1_Y_high_x0.89.sim_tt"  swing_case caught $t inv_1 Y high 0.89
    job "$t.inside.inv_1_Y_high_x0.91.sim_tt" swing_case passes $t inv_1 Y high 0.91
    job "$t.fault.inv_1_Y_low_x0.11.sim_tt"   swing_case caught $t inv_1 Y low 0.11
    job "$t.inside.inv_1_Y_low_x0.09.sim_tt"  swing_case passes $t inv_1 Y low 0.09
    job "$t.fault.pin_hits_1.pin_access"  pin_hits_case caught $t inv_1 Y 1
    job "$t.inside.pin_hits_2.pin_access" pin_hits_case passes $t inv_1 Y 2
    for c in $TIE_CELLS; do
        for side in HI LO; do
            job "$t.fault.${c}_${side}_x1.05.dc_tie"  dc_case caught tie $t $c $side 1.05 tt
            job "$t.inside.${c}_${side}_x0.95.dc_tie" dc_case passes tie $t $c $side 0.95 tt
        done
    done
    for c in $TAP ${FILL_CELLS%% *}; do
        job "$t.fault.${c}_leak_x1.05.dc_rails"  dc_case caught rails $t $c - 1.05 tt
        job "$t.inside.${c}_leak_x0.95.dc_rails" dc_case passes rails $t $c - 0.95 tt
    done
done
