# Characterisation and cell views (char/), for every cell of cells/topologies.yaml.
#   make char        one run per logic cell and corner (build/char/cells/<cell>__<corner>.json,
#                    one ngspice process each, side by side under make -j), then one Liberty
#                    file per corner holding every cell: build/char/<library>__<corner>.lib
#   make verilog     build/char/yarcs.v: every cell's model + specify delays from the tt Liberty
#   make lib-update  copy build/char/*.lib to lib/liberty/ and yarcs.v to lib/verilog/
#   make simcheck    each logic cell's netlist vs lib/verilog/yarcs.v on every state/input
#                    change at every corner, hold states held 100 ns (build/simcheck/report.txt;
#                    per cell and corner <cell>__<corner>.txt and the .json the tests judge again)
# The cells, corners and library name come from the cell list and spec.yaml through a
# generated include (build/char/vars.mk, char/makevars.py), made once the venv exists.
# CHAR_SOURCE=ext (default) characterises the extracted netlists build/ext/<cell>.rc.spice;
# CHAR_SOURCE=cdl the hand-written CDLs (before a cell has a layout).
CHAR_SOURCE ?= ext
CHAR_VARS := $(BUILD)/char/vars.mk

$(CHAR_VARS): spec.yaml cells/topologies.yaml char/makevars.py char/common.py .venv/.done
	@mkdir -p $(@D)
	$(PY) -m char.makevars > $@.tmp && mv $@.tmp $@

# goals that need neither the venv nor the cell list
CHAR_NOVARS_GOALS := clean setup gaps tools-check
ifeq ($(strip $(MAKECMDGOALS)),)
include $(CHAR_VARS)
else ifneq ($(filter-out $(CHAR_NOVARS_GOALS),$(MAKECMDGOALS)),)
include $(CHAR_VARS)
endif

# what each step reads (a run does not read the Liberty writer: a change there merges again only)
CHAR_COMMON := char/common.py char/logic.py spec.yaml cells/topologies.yaml cells/library.py
CHAR_SRC := $(CHAR_COMMON) char/characterize.py char/ngrest.py char/benches/arcs.sp.tmpl char/benches/tie.sp.tmpl
CHAR_MERGE_SRC := $(CHAR_COMMON) cells/liberty.py char/liberty.py char/merge.py char/area.py $(wildcard lib/lef/yarcs.lef) \
  $(BUILD)/gds/.done
CHAR_VERILOG_SRC := $(CHAR_COMMON) char/liberty.py char/verilog_model.py char/stimulus.py
CHAR_SIM_SRC := $(CHAR_COMMON) char/liberty.py char/simcheck.py char/stimulus.py char/vsim.py \
  char/benches/simcheck.sp.tmpl
CHAR_LIBS := $(foreach k,$(CHAR_CORNERS),$(BUILD)/char/$(CHAR_LIBRARY)__$(k).lib)
CHAR_TT_LIB := $(BUILD)/char/$(CHAR_LIBRARY)__$(CHAR_TT).lib

.PHONY: char verilog lib-update simcheck
ALL_TARGETS += char verilog simcheck

# a cell's netlist: the extracted one (flow/flow.mk's per-cell rule), or its CDL.
# CHAR_AFTER: the long per-cell runs (characterisation, critical charge) wait, order-only,
# for the stamp of every cell's extraction.  The steps with a pool of their own (the top
# Makefile's POOLED_FIRST) need every netlist too, but name the netlists themselves: make
# walks the goals in order and starts what is ready, so on the pass where the last netlist
# is written they start, and the stamp (one more step) holds the per-cell runs to a later
# pass.  A cell whose extraction fails then stops every characterisation and
# critical-charge run (simcheck still only its own)
ifeq ($(CHAR_SOURCE),cdl)
char_netlist = $(CHAR_CDL_$(1))
CHAR_AFTER :=
else ifeq ($(CHAR_SOURCE),ext)
char_netlist = $(BUILD)/ext/$(1).rc.spice
CHAR_AFTER := $(BUILD)/ext/.rc.done
else
$(error CHAR_SOURCE=$(CHAR_SOURCE): use ext or cdl)
endif
# `make extract`'s stamp: every logic cell's netlist (flow/flow.mk)
EXT_NETLISTS := $(foreach c,$(CHAR_CELLS),$(BUILD)/ext/$(c).rc.spice)
$(BUILD)/ext/.rc.done: $(EXT_NETLISTS)

# one run per cell and corner
define CHAR_RUN
$(BUILD)/char/cells/$(1)__$(2).json: $(call char_netlist,$(1)) $(CHAR_SRC) | $(CHAR_AFTER)
	$(PY) -m char.characterize --cell $(1) --corner $(2) --netlist $(call char_netlist,$(1)) --out $$@ \
	  --run-dir $(BUILD)/run/char/$(1)__$(2)
endef
$(foreach c,$(CHAR_CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_RUN,$(c),$(k)))))

# one Liberty file per corner, the cells in the cell list's order; each C-element carries
# its minimum critical charge at the corner, read from the minima of the hardness step
# (hardness/hardness.mk: $(QCRIT_DIR)/minima__<corner>.json, made from `make qcrit`'s
# results; QCRIT_DIR is set here: a rule's prerequisites expand as make reads it, so a
# variable set further down would be empty in them)
QCRIT_DIR := $(BUILD)/study/qcrit
define CHAR_MERGE
$(BUILD)/char/$(CHAR_LIBRARY)__$(1).lib: $(foreach c,$(CHAR_CELLS),$(BUILD)/char/cells/$(c)__$(1).json) $(CHAR_MERGE_SRC) \
  $(QCRIT_DIR)/minima__$(1).json
	$(PY) -m char.merge --corner $(1) --in-dir $(BUILD)/char/cells --out-dir $(BUILD)/char --qcrit-dir $(QCRIT_DIR)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_MERGE,$(k))))

# the runs first, the cells with the most devices first (make starts a goal's prerequisites
# in the order listed: the longest runs start early and none is left alone at the end)
char: $(foreach c,$(CHAR_CELLS_BY_COST),$(foreach k,$(CHAR_CORNERS),$(BUILD)/char/cells/$(c)__$(k).json)) $(CHAR_LIBS)
	@test -n "$(CHAR_CORNERS)" || { echo "char: no corners in $(CHAR_VARS) (spec.yaml)"; exit 1; }

verilog: $(BUILD)/char/yarcs.v
$(BUILD)/char/yarcs.v: $(CHAR_TT_LIB) $(CHAR_VERILOG_SRC)
	$(PY) -m char.verilog_model --liberty $(CHAR_TT_LIB) --out $@

# copies only what changed, so an unchanged view keeps its time stamp
lib-update: $(CHAR_LIBS) $(BUILD)/char/yarcs.v
	@for f in $(CHAR_LIBS); do cmp -s $$f lib/liberty/$$(basename $$f) || \
	  { cp $$f lib/liberty/ && echo "lib-update: lib/liberty/$$(basename $$f)"; }; done
	@cmp -s $(BUILD)/char/yarcs.v lib/verilog/yarcs.v || \
	  { cp $(BUILD)/char/yarcs.v lib/verilog/yarcs.v && echo "lib-update: lib/verilog/yarcs.v"; }

# netlist vs the committed model, one run per cell and corner
define CHAR_SIMCHECK
$(BUILD)/simcheck/$(1)__$(2).txt: $(call char_netlist,$(1)) lib/verilog/yarcs.v $(wildcard lib/liberty/*.lib) $(CHAR_SIM_SRC)
	@mkdir -p $$(@D)
	$(PY) -m char.simcheck --cell $(1) --corner $(2) --source $(CHAR_SOURCE) --jobs 1 \
	  --run-dir $(BUILD)/simcheck > $$@.tmp || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	mv $$@.tmp $$@
endef
$(foreach c,$(CHAR_CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_SIMCHECK,$(c),$(k)))))
CHAR_SIMCHECKS := $(foreach c,$(CHAR_CELLS),$(foreach k,$(CHAR_CORNERS),$(BUILD)/simcheck/$(c)__$(k).txt))

simcheck: $(BUILD)/simcheck/report.txt
$(BUILD)/simcheck/report.txt: $(CHAR_SIMCHECKS)
	cat $^ > $@.tmp && mv $@.tmp $@
	@cat $@

# keeper margin of the ratioed cells (spec.yaml keeper_margin, char/keeper.py): per model
# corner one ngspice process (side by side, CHAR_JOBS or the cores), every condition's
# bisection of the keeper W on the hand-written CDL and the drawn extracted netlist (a cell
# with the keeper devices of one listed before it: that cell's bracket first, char/keeper.py)
#   make keeper      build/keeper/margin.json (a failed check keeps the previous one and
#                    writes build/keeper/margin.rejected.json)
KEEPER_SRC := $(CHAR_COMMON) char/keeper.py char/characterize.py char/benches/keeper.sp.tmpl
KEEPER_NETLISTS := $(foreach c,$(KEEPER_CELLS),$(CHAR_CDL_$(c)) $(BUILD)/ext/$(c).rc.spice)

.PHONY: keeper
ALL_TARGETS += keeper
keeper: $(BUILD)/keeper/margin.json
$(BUILD)/keeper/margin.json: $(KEEPER_NETLISTS) $(KEEPER_SRC)
	time $(PY) -m char.keeper --out $@ --run-dir $(BUILD)/run/keeper
