# The tree: every manifest valid; damaged manifests (tests/cases/bad_manifests/) each stopped
# with a message naming the cell and field; a fresh copy builds with make -j$(nproc); a new
# cell is one folder (tests/cases/new_cell.sh).
job "tree.manifests" tclsh tcl/cells.tcl check
job "tree.manifest_harness_clean" tests/cases/bad_manifest.sh clean
for f in tests/cases/bad_manifests/*.tcl; do
    job "manifest.$(basename "$f" .tcl)" tests/cases/bad_manifest.sh "$f"
done
job "tree.fresh_build" tests/cases/fresh_build.sh
job "tree.new_cell" tests/cases/new_cell.sh inv_new_1
job "tree.fault.new_cell_swapped.lvs" "expect_caught 'A/Y swapped in the new cell' 'NEW CELL inv_swap_1: FAIL \(ds272 LVS\)' tests/cases/new_cell.sh inv_swap_1 swap"
# The one list of unmet figures: each row has its figure, goal, measured value and command.
job "tree.unmet_list" checks/unmet_list.sh reports/unmet.md
job "tree.fault.unmet_no_command.unmet_list" tests/cases/unmet_fault.sh
