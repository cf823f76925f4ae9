# Behavioural models: Yosys reads every one, with and without USE_POWER_PINS, with the cell's
# pins; a copy with one port renamed, made here, must be caught.
job "models.yosys" checks/models_yosys.sh cells $CELLS
job "models.fault.port_renamed" "d=build/tests/models_fault; rm -rf \$d; mkdir -p \$d/buf_1; cp cells/buf_1/model.v \$d/buf_1/; sed -i 's/output X/output Z/; s/assign X/assign Z/' \$d/buf_1/model.v; ! cmp -s cells/buf_1/model.v \$d/buf_1/model.v && expect_caught 'port renamed in buf_1 model.v' 'MODELS: FAIL' checks/models_yosys.sh \$d buf_1"
# A model with a delay of its own (buf_1's output 0.1 ns late) must be caught: timing is the Liberty's.
job "models.fault.own_delay" "d=build/tests/models_delay; rm -rf \$d; mkdir -p \$d/buf_1; sed 's/assign X/assign #0.1 X/' cells/buf_1/model.v > \$d/buf_1/model.v; ! cmp -s cells/buf_1/model.v \$d/buf_1/model.v && expect_caught 'a delay in buf_1 model.v' 'MODELS: FAIL .*a delay of its own' checks/models_yosys.sh \$d buf_1"
# Each pulse generator's model drives each latch's model (a pulse that takes no simulated time
# must still be seen); a copy whose pulse falls before any latch can see it must be caught.
PULSE_CELLS=$(for c in $SEQ_CELLS; do [ "$(tclsh tcl/cells.tcl kind $c)" = pulse ] && echo $c; done)
LATCH_CELLS=$(for c in $SEQ_CELLS; do [ "$(tclsh tcl/cells.tcl kind $c)" = latch ] && echo $c; done)
for pg in $PULSE_CELLS; do
    for lat in $LATCH_CELLS; do job "models.$pg.drives_$lat" tests/cases/pulse_latch.sh cells $pg $lat build/tests/pulse_latch/$pg.$lat; done
    lat1=$(echo $LATCH_CELLS | cut -d' ' -f1)
    job "models.fault.$pg.unseen_pulse" "d=build/tests/pulse_unseen/$pg; rm -rf \$d; mkdir -p \$d/$pg \$d/$lat1; cp cells/$lat1/model.v \$d/$lat1/; sed 's/<=/=/' cells/$pg/model.v > \$d/$pg/model.v; ! cmp -s cells/$pg/model.v \$d/$pg/model.v && expect_caught 'a pulse no latch sees' 'PULSE_LATCH: FAIL' tests/cases/pulse_latch.sh \$d $pg $lat1 \$d/run"
done
