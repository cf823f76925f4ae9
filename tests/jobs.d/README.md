Each `*.sh` here is sourced by `tests/run.sh` after its own jobs; it adds jobs with
`job NAME COMMAND...` and may use TEMPLATES, CELLS, LOGIC_CELLS, TAP, KIT_ABUT, KIT_LIBS and L (log folder).
