# Behavioural models: Yosys reads every one, with and without USE_POWER_PINS, with the cell's
# pins; a copy with one port renamed, made here, must be caught.
job "models.yosys" checks/models_yosys.sh cells $CELLS
job "models.fault.port_renamed" "d=build/tests/models_fault; rm -rf \$d; mkdir -p \$d/buf_1; cp cells/buf_1/model.v \$d/buf_1/; sed -i 's/output X/output Z/; s/assign X/assign Z/' \$d/buf_1/model.v; ! cmp -s cells/buf_1/model.v \$d/buf_1/model.v && expect_caught 'port renamed in buf_1 model.v' 'MODELS: FAIL' checks/models_yosys.sh \$d buf_1"
