Each `*.sh` here is sourced by `tests/run.sh` after its own jobs; it adds jobs with
`job NAME COMMAND...` and may use TEMPLATES, CELLS, LOGIC_CELLS, SHIFTER_CELLS, SEQ_CELLS,
TIE_CELLS, FILL_CELLS, TAP, KIT_ABUT, KIT_LIBS and L (log folder). A damage that must be caught
is a job `GROUP.fault.NAME.CHECK`; one just inside a limit that must pass, `GROUP.inside.NAME.CHECK`.
A job that may pass with listed misses (a figure failing exactly as a row of reports/unmet.md lists
it, as case c-01's bound cells do) runs its check through `listed_misses` (tests/lib.sh): its MISS
lines are printed by `tests/run.sh` before the final count, with "K listed misses".
