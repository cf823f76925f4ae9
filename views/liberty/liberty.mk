# Liberty views: included by the Makefile after the template rules (it needs <T>_P).
# One ngspice session per template, corner and cell (parallel under make -j), then one library
# per template and corner: build/views/lib/<T>_<corner name>.lib. `make views` copies them to
# views/lib/ (commit them; make check compares committed with regenerated).
LIB_CORNERS := tt ss ff
# their Liberty names, from the corner table (sim/sim.tcl)
$(foreach k,$(LIB_CORNERS),$(eval LIB_CORNER_$(k) := $(shell tclsh sim/sim.tcl name $(k))))
# Every cell but the tap and fill cells (no pins to time); order = order in the library.
LIB_CELLS   := $(filter-out $(TAP) $(FILL_CELLS),$(CELLS))
LIB_SRC     := views/liberty/characterize.tcl views/liberty/common.tcl sim/sim.tcl
# the flip-flops' views come from sequential.tcl too (it is read by the others but never used)
LIB_SEQ_SRC := views/liberty/sequential.tcl
# latches, pulse generators and cells with dynamic limits (manifest limits): their own entry
# point, dynamic.tcl (on sequential.tcl's machinery; the limits stated in the cell group)
LIB_DYN_CELLS := $(foreach c,$(SEQ_CELLS),$(if $(or $(filter latch pulse,$(shell tclsh tcl/cells.tcl kind $(c))),$(shell tclsh tcl/cells.tcl get $(c) limits 2>/dev/null)),$(c)))

# $(1) template, $(2) corner, $(3) cell
define liberty_cell_rule
build/views/liberty/$(1)/$(2)/$(3).lib: build/$(1)/ext/$($(1)_P)$(3).spice build/$(1)/cells/$($(1)_P)$(3).gds cells/$(3)/model.v cells/$(3)/manifest.tcl $(LIB_SRC) $(if $(filter $(3),$(SEQ_CELLS)),$(LIB_SEQ_SRC)) $(if $(filter $(3),$(LIB_DYN_CELLS)),views/liberty/dynamic.tcl tcl/cells.tcl) templates/$(1).tcl
	@mkdir -p $$(@D)
	tclsh views/liberty/$(if $(filter $(3),$(LIB_DYN_CELLS)),dynamic,characterize).tcl cell $(1) $(3) $(2) $$(@D) > $$(@D)/$(3).log 2>&1 || { cat $$(@D)/$(3).log; exit 1; }
endef
# $(1) template, $(2) corner, $(3) its cells
define liberty_lib_rule
build/views/lib/$(1)_$(LIB_CORNER_$(2)).lib: $(foreach c,$(3),build/views/liberty/$(1)/$(2)/$(c).lib)
	@mkdir -p $$(@D)
	tclsh views/liberty/characterize.tcl lib $(1) $(2) $$@ $$^
build_all: build/views/lib/$(1)_$(LIB_CORNER_$(2)).lib
endef
$(foreach t,$(TEMPLATES),$(foreach k,$(LIB_CORNERS),$(foreach c,$(LIB_CELLS),$(eval $(call liberty_cell_rule,$(t),$(k),$(c))))))
$(foreach t,$(TEMPLATES),$(foreach k,$(LIB_CORNERS),$(eval $(call liberty_lib_rule,$(t),$(k),$(LIB_CELLS)))))

# Level shifters whose stated VDDL range (manifest vddl min) reaches 0.60 V, characterized there
# as well, in libraries of their own: <T>_<corner>_vddl0v60.lib (a near-threshold domain's
# crossings; the corners' VDDL is in sim/sim.tcl).
SHIFT06_VDDL    := 0.60
SHIFT06_CORNERS := tt_vddl06 ss_vddl06 ff_vddl06
SHIFT06_CELLS   := $(foreach c,$(SHIFTER_CELLS),$(if $(shell tclsh tcl/cells.tcl get $(c) vddl min | awk '$$1 <= $(SHIFT06_VDDL)'),$(c)))
ifneq ($(strip $(SHIFT06_CELLS)),)
$(foreach k,$(SHIFT06_CORNERS),$(eval LIB_CORNER_$(k) := $(shell tclsh sim/sim.tcl name $(k))))
$(foreach t,$(TEMPLATES),$(foreach k,$(SHIFT06_CORNERS),$(foreach c,$(SHIFT06_CELLS),$(eval $(call liberty_cell_rule,$(t),$(k),$(c))))))
$(foreach t,$(TEMPLATES),$(foreach k,$(SHIFT06_CORNERS),$(eval $(call liberty_lib_rule,$(t),$(k),$(SHIFT06_CELLS)))))
LIB_CORNERS += $(SHIFT06_CORNERS)
endif

# The two-supply block's VDDL domain (flow/domains.tcl) at its own supply: corner tt_lv
# (1.20 V), only the logic cells that domain may hold (flow/platform.tcl vddl_cells), to keep
# the characterization small. build/views/lib/<T>_tt_025C_1v20.lib, read by flow/sta_domains.tcl.
LV_CORNER   := tt_lv
LIB_CORNER_tt_lv := $(shell tclsh sim/sim.tcl name $(LV_CORNER))
LV_CELLS    := $(shell tclsh flow/platform.tcl "" vddl_cells)
$(foreach t,$(TEMPLATES),$(foreach c,$(LV_CELLS),$(eval $(call liberty_cell_rule,$(t),$(LV_CORNER),$(c)))))
$(foreach t,$(TEMPLATES),$(eval $(call liberty_lib_rule,$(t),$(LV_CORNER),$(LV_CELLS))))
LV_LIB_FILES := $(foreach t,$(TEMPLATES),build/views/lib/$(t)_$(LIB_CORNER_tt_lv).lib)

LIB_FILES := $(foreach t,$(TEMPLATES),$(foreach k,$(LIB_CORNERS),build/views/lib/$(t)_$(LIB_CORNER_$(k)).lib))
# The longest characterizations, slowest corner first: the sequential cells' (each several
# times a logic cell's), then the level shifters' at VDDL 0.60 V (windows 10x longer). The
# Makefile's `build_all` starts them before anything else.
.PHONY: liberty_first
liberty_first: $(foreach c,$(SEQ_CELLS),$(foreach k,ss tt ff,$(foreach t,$(TEMPLATES),build/views/liberty/$(t)/$(k)/$(c).lib))) \
               $(foreach c,$(SHIFT06_CELLS),$(foreach k,$(SHIFT06_CORNERS),$(foreach t,$(TEMPLATES),build/views/liberty/$(t)/$(k)/$(c).lib)))
.PHONY: views_lib
views: views_lib
views_lib: $(LIB_FILES) $(LV_LIB_FILES)
	@mkdir -p views/lib
	cp $(LIB_FILES) $(LV_LIB_FILES) views/lib/
