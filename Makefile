# drawshift: `make` builds every cell in every template with its views into build/;
# `make check` runs every test and ends with "N passed, N failed".
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
MAGIC       := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON      := python3
TEMPLATES   := ds272 ds333
# Every cell is a folder cells/<cell>/ (tcl/cells.tcl): the lists below come from the manifests.
CELLS_OF    = $(shell tclsh tcl/cells.tcl list $(1))
CELLS       := $(call CELLS_OF)
LOGIC_CELLS := $(call CELLS_OF,logic)
# Level shifters: VDDL in, VPWR out; checked at their stated VDDL range (manifest: vddl).
SHIFTER_CELLS := $(call CELLS_OF,shifter)
# Cells with no logic: a stated DC test instead of the model check.
TIE_CELLS   := $(call CELLS_OF,tie)
FILL_CELLS  := $(call CELLS_OF,fill)
# Flip-flops: a clocked model check and Liberty timing checks (manifest: ff).
SEQ_CELLS   := $(call CELLS_OF,seq)
# The tap cell that checks place cells between.
TAP         := $(shell tclsh tcl/cells.tcl tap)
ifeq ($(strip $(CELLS)),)
$(error no cells: tclsh tcl/cells.tcl list failed)
endif
# (tcl/def.tcl, the reader of placed DEFs, paints nothing: editing it rebuilds no cell)
RETARGETER  := $(filter-out tcl/cells.tcl tcl/def.tcl,$(wildcard tcl/*.tcl))
# The stacked-row arrays of case c-01 (rows_<mode>.gds)
STACK_SRC   := checks/stack_array.sh checks/stack_rows.tcl checks/place_array.py
REFS_SRC    ?= ../shared/refs
# The templates whose cells must abut a kit library, and that library (read at build time,
# never copied into the repository): ds272 with sky130_fd_sc_hd from the kit, ds333 with
# sky130_fd_sc_hs from OpenROAD-flow-scripts' sky130hs platform.
FLOW_HOME   ?= /opt/orfs/flow
KIT_ABUT    := ds272 ds333
KIT_ds272   := sky130_fd_sc_hd
KIT_GDS_ds272 := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
KIT_LEF_ds272 := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_ds333   := sky130_fd_sc_hs
KIT_GDS_ds333 := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
KIT_LEF_ds333 := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
# The kit's logic cells that get a row of their own against ours in rows_kit (case c-01 part 2),
# and the kit cells left out of it because they fail a deck on their own between the kit's taps
# (each proven so by a make check job, <T>.rows_kit.skip.<cell>): hs dlygate4sd3_1, 3 x licon.11
# in Magic's drc(full).
ROWS_KIT      := nand2_1 inv_4 o21ai_1 nor2_1 a21oi_1 dfxtp_1 mux2_1 buf_1
ROWS_SKIP_ds272 :=
ROWS_SKIP_ds333 := dlygate4sd3_1

.PHONY: all setup check refs clean views reports/pin_access.md reports/vs_kit.md reports/faults.md reports/gcd_synth.md
# Two passes: the cells and their netlists, then (a second make, on the same -j slots) everything
# made from them, the longest first: the sequential cells' characterizations (liberty_first,
# views/liberty/liberty.mk), which started last would be the build's tail. In one pass make
# starts a target whose inputs are still being made only on its next pass through the whole
# tree, after everything else that was ready: the flip-flops then started among the last.
.PHONY: cells_netlists build_all
all: cells_netlists
	@$(MAKE) --no-print-directory build_all
build_all: liberty_first

# One block of rules per template: cells, cells in context, extraction, the template's LEF.
define template_rules
$(1)_H := $$(shell tclsh tcl/query.tcl templates/$(1).tcl height)
$(1)_P := $$(shell tclsh tcl/query.tcl templates/$(1).tcl prefix)
$(1)_TAP := build/$(1)/cells/$$($(1)_P)$(TAP)

build/$(1)/cells/$$($(1)_P)%.gds: cells/%/layout.tcl templates/$(1).tcl $(RETARGETER)
	@mkdir -p $$(@D)
	DS_TEMPLATE=templates/$(1).tcl DS_CELL=$$< DS_OUT=$$(@D) $(MAGIC) tcl/retarget.tcl > $$(@D)/$$*.log 2>&1 < /dev/null \
	  || { grep drawshift $$(@D)/$$*.log; exit 1; }

# The cell between two tap cells, and a two-row abutment array (mirrored in x, rows sharing a rail).
build/$(1)/ctx/tb_%.gds: build/$(1)/cells/$$($(1)_P)%.gds build/$(1)/cells/$$($(1)_P)$(TAP).gds checks/place_array.py
	@mkdir -p $$(@D)
	$(PYTHON) checks/place_array.py $$@ $$($(1)_P)tb_$$* $$($(1)_H) \
	  "$$($(1)_P)$(TAP) $$($(1)_P)$$* $$($(1)_P)$(TAP)" \
	  --gds $$< --gds $$($(1)_TAP).gds --lef $$(<:.gds=.lef) --lef $$($(1)_TAP).lef
# (checks/tap_row.tcl -abut: three copies per row, two for a cell wider than 2/3 of the tap distance)
build/$(1)/ctx/abut_%.gds: build/$(1)/cells/$$($(1)_P)%.gds build/$(1)/cells/$$($(1)_P)$(TAP).gds checks/place_array.py checks/tap_row.tcl
	@mkdir -p $$(@D)
	mapfile -t rows < <(tclsh checks/tap_row.tcl -abut templates/$(1).tcl $(TAP) $$*) && \
	$(PYTHON) checks/place_array.py $$@ $$($(1)_P)abut_$$* $$($(1)_H) "$$$${rows[@]}" \
	  --gds $$< --gds $$($(1)_TAP).gds --lef $$(<:.gds=.lef) --lef $$($(1)_TAP).lef

# Every context above in one GDS: one DRC run per deck (checks/contexts_gds.py).
build/$(1)/ctx/contexts.gds: $(foreach c,$(CELLS),build/$(1)/ctx/tb_$(c).gds build/$(1)/ctx/abut_$(c).gds) checks/contexts_gds.py
	$(PYTHON) checks/contexts_gds.py $$@ $$($(1)_P)contexts $$(filter %.gds,$$^)
build_all: build/$(1)/ctx/contexts.gds
cells_netlists: $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds build/$(1)/ext/$$($(1)_P)$(c).spice)

# Every cell abutted in one row (a tap wherever the template's tap distance would be exceeded:
# checks/tap_row.tcl), and a second, mirrored row of the same cells sharing the first row's
# rail (flips in x are in abut_<cell>; a cell bound to upright rows stands in the mirrored row
# too, as its mirror image: clean, but a placement its LEF forbids, kept as proof of side-by-side
# abutment only: docs/templates.md, "Row conventions").
$(1)_ALL_ROW := $$(shell tclsh checks/tap_row.tcl templates/$(1).tcl $(TAP) $(filter-out $(TAP),$(CELLS)))
build/$(1)/ctx/all_abut.gds: $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds) checks/place_array.py
	@mkdir -p $$(@D)
	$(PYTHON) checks/place_array.py $$@ $$($(1)_P)all_abut $$($(1)_H) "$$($(1)_ALL_ROW)" \
	  "$$($(1)_ALL_ROW)" \
	  $(foreach c,$(CELLS),--gds build/$(1)/cells/$$($(1)_P)$(c).gds --lef build/$(1)/cells/$$($(1)_P)$(c).lef)
build_all: build/$(1)/ctx/all_abut.gds

# Case c-01 (tests/jobs.d/rows.sh): every cell in three stacked rows sharing VPWR and VGND, over
# and under itself (aligned), beside its own flip in x (fx), and the cells bound to upright rows
# (tcl/rows.tcl) against all the others across both rails (mixed): checks/stack_rows.tcl.
build/$(1)/ctx/rows_%.gds: $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds) $$(STACK_SRC)
	checks/stack_array.sh $(1) $$* $$@
build_all: $(foreach m,aligned fx mixed,build/$(1)/ctx/rows_$(m).gds)

# The hand-written schematic with the template's devices (tcl/schematic.tcl): the LVS reference.
build/$(1)/sch/%.spice: cells/%/schematic.spice templates/$(1).tcl tcl/schematic.tcl tcl/schema.tcl tcl/rules.tcl
	tclsh tcl/schematic.tcl templates/$(1).tcl $$< $$@

build/$(1)/ext/$$($(1)_P)%.spice: build/$(1)/cells/$$($(1)_P)%.gds checks/extract.sh checks/extract.tcl
	checks/extract.sh $$< $$($(1)_P)$$* $$(@D) > /dev/null

# The template's LEF view: Magic's cell LEFs plus our SITE, classes and split tap pins.
build/views/lef/$(1).lef: $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds cells/$(c)/layout.tcl cells/$(c)/manifest.tcl) views/lef/make_lef.tcl templates/$(1).tcl
	@mkdir -p $$(@D)
	tclsh views/lef/make_lef.tcl templates/$(1).tcl build/$(1)/cells $$@ $(CELLS)

build_all: build/views/lef/$(1).lef \
     $(foreach c,$(CELLS),build/$(1)/ctx/tb_$(c).gds build/$(1)/ctx/abut_$(c).gds) \
     $(foreach c,$(CELLS),build/$(1)/ext/$$($(1)_P)$(c).spice build/$(1)/sch/$(c).spice)
endef
$(foreach t,$(TEMPLATES),$(eval $(call template_rules,$(t))))
# Liberty views, characterized from the extracted cells (needs <T>_P).
include views/liberty/liberty.mk

# The test block on each row height (flow/run_block.sh): routed, signed off,
# build/block/<T>/summary.txt. make check runs it through tests/jobs.d/block.sh.
BLOCK_SRC := $(wildcard flow/*.tcl flow/*.sh flow/*.py flow/design/*.v) \
             checks/route_drc.sh checks/lvs_block.sh checks/extract_block.tcl checks/drc_magic.sh checks/drc_magic.tcl checks/drc_klayout.sh \
             checks/orient_lef.tcl checks/island_stacking.tcl checks/block_cells.tcl checks/domain_cross.tcl tcl/def.tcl tcl/rows.tcl
define block_rules
build/block/$(1)/summary.txt: $(BLOCK_SRC) templates/$(1).tcl views/lef/$(1).lef views/lib/$(1)_tt_025C_1v80.lib \
                              $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds)
	flow/run_block.sh $(1) build/block/$(1) || { rm -f $$@; exit 1; }
endef
$(foreach t,$(TEMPLATES),$(eval $(call block_rules,$(t))))
# The two-supply block (with the VDDL domain's tt_lv Liberty) and ORFS's gcd on our cells alone
# (its flip-flops dfxtp_1); the reference: the same gcd by ORFS's own flow on the kit's platform (flow/kit_ref.sh, at
# the utilization and clock our gcd run states in its summary).
define block_more_rules
build/block/dual_$(1)/summary.txt: $(BLOCK_SRC) flow/design/dual.tcl templates/$(1).tcl views/lef/$(1).lef views/lib/$(1)_tt_025C_1v80.lib \
                              build/views/lib/$(1)_$(LIB_CORNER_tt_lv).lib $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds)
	DS_DESIGN=dual flow/run_block.sh $(1) build/block/dual_$(1) || { rm -f $$@; exit 1; }
build/block/gcd_$(1)/summary.txt: $(BLOCK_SRC) templates/$(1).tcl views/lef/$(1).lef views/lib/$(1)_tt_025C_1v80.lib \
                              $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds)
	DS_DESIGN=gcd flow/run_block.sh $(1) build/block/gcd_$(1) || { rm -f $$@; exit 1; }
build/kitref/$(1)/summary.txt: flow/kit_ref.sh build/block/gcd_$(1)/summary.txt
	flow/kit_ref.sh $(1) build/kitref/$(1) build/block/gcd_$(1) || { rm -f $$@; exit 1; }
endef
$(foreach t,$(TEMPLATES),$(eval $(call block_more_rules,$(t))))
BLOCK_REPORT_DIRS := $(foreach t,$(TEMPLATES),build/block/$(t)) $(foreach t,$(TEMPLATES),build/block/dual_$(t)) \
                     $(foreach t,$(TEMPLATES),build/block/gcd_$(t)) $(foreach t,$(TEMPLATES),build/kitref/$(t))
reports/block.md: $(foreach d,$(BLOCK_REPORT_DIRS),$(d)/summary.txt) flow/report.sh
	flow/report.sh $(BLOCK_REPORT_DIRS) > $@.tmp && mv $@.tmp $@

# Our cells inside the kit's rows (checks/kit_rows.tcl): four rows, mirrored and stacked, the
# core-edge rows included, each cell against the kit's tap cell, beside a kit cell and with kit
# cells diagonally across every shared rail. The kit's GDS and LEF are read at build time.
define kit_abut_rules
build/$(1)/ctx/kit_abut.gds: $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds) checks/place_array.py checks/kit_rows.tcl
	@mkdir -p $$(@D)
	tclsh checks/kit_rows.tcl templates/$(1).tcl $(KIT_$(1)) $(filter-out $(TAP),$(CELLS)) $(TAP) > $$(@D)/kit_rows.txt
	mapfile -t rows < $$(@D)/kit_rows.txt && $(PYTHON) checks/place_array.py $$@ $$($(1)_P)kit_abut $$($(1)_H) "$$$${rows[@]}" \
	  --gds $(KIT_GDS_$(1)) $(foreach c,$(CELLS),--gds build/$(1)/cells/$$($(1)_P)$(c).gds) \
	  --lef $(KIT_LEF_$(1)) $(foreach c,$(CELLS),--lef build/$(1)/cells/$$($(1)_P)$(c).lef)
build_all: build/$(1)/ctx/kit_abut.gds
# Case c-01 part 2: our cells in upright rows between rows of the kit's logic cells, across both
# rails: a row of each named cell (ROWS_KIT) and of the kit cells closest to a row edge
# (checks/kit_edge.py), then every other kit logic cell but those of ROWS_SKIP_<T>.
build/$(1)/ctx/rows_kit.gds: $(foreach c,$(CELLS),build/$(1)/cells/$$($(1)_P)$(c).gds) $$(STACK_SRC) checks/kit_edge.py
	checks/stack_array.sh $(1) kit $$@ $(KIT_$(1)) $(KIT_GDS_$(1)) $(KIT_LEF_$(1)) "$(ROWS_KIT)" "$(ROWS_SKIP_$(1))"
build_all: build/$(1)/ctx/rows_kit.gds
endef
$(foreach t,$(KIT_ABUT),$(eval $(call kit_abut_rules,$(t))))
build_all: refs

# Nothing to install: check that the tools and the kit the project uses are there.
SETUP_TOOLS := magic netgen klayout ngspice openroad sta yosys iverilog vvp tclsh python3 bc
setup:
	@for t in $(SETUP_TOOLS); do command -v $$t > /dev/null || { echo "setup: $$t not found"; exit 1; }; done
	@$(PYTHON) -c 'import klayout.db' || { echo "setup: python3 module klayout.db not found"; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc || { echo "setup: no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@echo "setup: all tools and the kit found; nothing to install"

# The reference documents, copied (never retyped) from the shared folder.
refs:
	@if [ -d $(REFS_SRC) ]; then mkdir -p docs/refs && cp -u $(REFS_SRC)/* docs/refs/; \
	 else echo "refs: $(REFS_SRC) not found, docs/refs kept as committed"; fi

# Whether this make started with no build/ at all: then `make check`'s own build of every cell
# and view is the fresh parallel build the tree.fresh_build test asks for (a fresh clone in CI).
FRESH_BUILD := $(if $(wildcard build),no,yes)
# When this make started: tests/run.sh prints the build's share of `make check` (checks/ci_time.sh).
MAKE_START := $(shell date +%s)
check: all
	MAKE_START=$(MAKE_START) FRESH_BUILD=$(FRESH_BUILD) FRESH_BUILD_FLAGS="$(filter -j%,$(MAKEFLAGS))" TEMPLATES="$(TEMPLATES)" LIB_CORNERS="$(LIB_CORNERS)" KIT_ABUT="$(KIT_ABUT)" KIT_LIBS="$(foreach t,$(KIT_ABUT),$(t):$(KIT_$(t)):$(KIT_GDS_$(t)):$(KIT_LEF_$(t)))" ROWS_SKIP="$(foreach t,$(KIT_ABUT),$(foreach k,$(ROWS_SKIP_$(t)),$(t):$(k)))" CELLS="$(CELLS)" LOGIC_CELLS="$(LOGIC_CELLS)" SHIFTER_CELLS="$(SHIFTER_CELLS)" TIE_CELLS="$(TIE_CELLS)" FILL_CELLS="$(FILL_CELLS)" SEQ_CELLS="$(SEQ_CELLS)" TAP=$(TAP) tests/run.sh

reports/pin_access.md: all
	checks/pin_access_report.sh "$(TEMPLATES)" "$(LOGIC_CELLS) $(SHIFTER_CELLS) $(SEQ_CELLS) $(TIE_CELLS)" > $@

# Regenerate the committed views from the build (then commit them; make check compares).
views: $(foreach t,$(TEMPLATES),build/views/lef/$(t).lef)
	cp $(foreach t,$(TEMPLATES),build/views/lef/$(t).lef) views/lef/

# Our cells against the kit's, same bench, same ngspice session: every logic cell (a gate of
# several inputs arc by arc) and the level shifters. Then the same comparison read from our
# committed Liberty and the kit's, at one table point (single-input cells: one arc per cell).
VS_KIT_CELLS = $(foreach c,$(LOGIC_CELLS),$(if $(filter 2,$(words $(shell tclsh tests/signal_pins.tcl cells/$(c)/layout.tcl))),$(c)))
reports/vs_kit.md: all bench/vs_kit.tcl bench/extract_kit_cell.sh bench/vs_kit_liberty.tcl sim/sim.tcl
	tclsh bench/vs_kit.tcl $(LOGIC_CELLS) $(SHIFTER_CELLS) > $@.tmp
	tclsh bench/vs_kit_liberty.tcl "$(TEMPLATES)" $(VS_KIT_CELLS) $(SHIFTER_CELLS) >> $@.tmp && mv $@.tmp $@

# ORFS's gcd mapped onto our Liberty alone, beside the kit's library (checks/synth_gcd.sh).
reports/gcd_synth.md: $(foreach t,$(TEMPLATES),views/lib/$(t)_tt_025C_1v80.lib) checks/synth_gcd.sh checks/synth_gcd_report.sh flow/synth_gcd.tcl
	checks/synth_gcd_report.sh "$(TEMPLATES)" > $@.tmp && mv $@.tmp $@

# Every fault of the last `make check`, the check that caught it, and its time.
reports/faults.md:
	checks/faults_report.sh build/tests/results.txt $@

clean:
	rm -rf build
