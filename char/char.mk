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

$(CHAR_VARS): spec.yaml cells/topologies.yaml char/makevars.py char/common.py char/drain_area.py char/qcrit.py .venv/.done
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
CHAR_SRC := $(CHAR_COMMON) char/characterize.py char/benches/arcs.sp.tmpl char/benches/tie.sp.tmpl
CHAR_MERGE_SRC := $(CHAR_COMMON) char/liberty.py char/merge.py char/area.py char/qcrit.py $(wildcard lib/lef/yarcs.lef) \
  $(BUILD)/gds/.done
CHAR_VERILOG_SRC := $(CHAR_COMMON) char/liberty.py char/verilog_model.py char/stimulus.py
CHAR_SIM_SRC := $(CHAR_COMMON) char/liberty.py char/simcheck.py char/stimulus.py char/vsim.py \
  char/benches/simcheck.sp.tmpl
CHAR_LIBS := $(foreach k,$(CHAR_CORNERS),$(BUILD)/char/$(CHAR_LIBRARY)__$(k).lib)
CHAR_TT_LIB := $(BUILD)/char/$(CHAR_LIBRARY)__$(CHAR_TT).lib

.PHONY: char verilog lib-update simcheck
ALL_TARGETS += char verilog simcheck

# a cell's netlist: the extracted one (flow/flow.mk's per-cell rule: a cell whose
# extraction fails stops only its own runs), or its CDL
ifeq ($(CHAR_SOURCE),cdl)
char_netlist = $(CHAR_CDL_$(1))
else ifeq ($(CHAR_SOURCE),ext)
char_netlist = $(BUILD)/ext/$(1).rc.spice
else
$(error CHAR_SOURCE=$(CHAR_SOURCE): use ext or cdl)
endif
# `make extract`'s stamp: every logic cell's netlist (flow/flow.mk)
$(BUILD)/ext/.rc.done: $(foreach c,$(CHAR_CELLS),$(BUILD)/ext/$(c).rc.spice)

# one run per cell and corner
define CHAR_RUN
$(BUILD)/char/cells/$(1)__$(2).json: $(call char_netlist,$(1)) $(CHAR_SRC)
	$(PY) -m char.characterize --cell $(1) --corner $(2) --netlist $(call char_netlist,$(1)) --out $$@ \
	  --run-dir $(BUILD)/run/char/$(1)__$(2)
endef
$(foreach c,$(CHAR_CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_RUN,$(c),$(k)))))

# one Liberty file per corner, the cells in the cell list's order; each C-element carries
# its minimum critical charge at a spec.yaml hardening corner, read from the results of
# `make qcrit` (QCRIT_DIR, set here: a rule's prerequisites expand as make reads it, so
# a variable set further down would be empty in them).  HARDNESS_CELLS: the C-elements
# and spec.yaml hardening.references
QCRIT_DIR := $(BUILD)/study/qcrit
define CHAR_MERGE
$(BUILD)/char/$(CHAR_LIBRARY)__$(1).lib: $(foreach c,$(CHAR_CELLS),$(BUILD)/char/cells/$(c)__$(1).json) $(CHAR_MERGE_SRC) \
  $(if $(filter $(1),$(QCRIT_CORNERS)),$(foreach c,$(HARDNESS_CELLS),$(QCRIT_DIR)/$(c)__$(1).json))
	$(PY) -m char.merge --corner $(1) --in-dir $(BUILD)/char/cells --out-dir $(BUILD)/char --qcrit-dir $(QCRIT_DIR)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_MERGE,$(k))))

char: $(CHAR_LIBS)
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
# bisection of the keeper W on the hand-written CDL and the drawn extracted netlist
#   make keeper      build/keeper/margin.json (a failed check keeps the previous one and
#                    writes build/keeper/margin.rejected.json)
KEEPER_SRC := $(CHAR_COMMON) char/keeper.py char/characterize.py char/benches/keeper.sp.tmpl
KEEPER_NETLISTS := $(foreach c,$(KEEPER_CELLS),$(CHAR_CDL_$(c)) $(BUILD)/ext/$(c).rc.spice)

.PHONY: keeper
ALL_TARGETS += keeper
keeper: $(BUILD)/keeper/margin.json
$(BUILD)/keeper/margin.json: $(KEEPER_NETLISTS) $(KEEPER_SRC)
	time $(PY) -m char.keeper --out $@ --run-dir $(BUILD)/run/keeper

# exposed drain area per net of every C-element and spec.yaml hardening.references
# (char/drain_area.py): the R+C netlist's AD/AS summed per net and diffusion type against
# the GDS's diffusion measured by geometry (char/drain_geometry.py), within
# spec.yaml hardening.drain_area
#   make drain-area  build/study/drain_area/<cell>.json (a disagreement keeps the previous
#                    one, writes <cell>.rejected.json and fails naming the cell and the net)
DRAIN_AREA_DIR := $(BUILD)/study/drain_area
DRAIN_AREA_SRC := $(CHAR_COMMON) char/drain_area.py char/drain_geometry.py char/nets.py rules/sky130_hv.py

.PHONY: drain-area
ALL_TARGETS += drain-area
drain-area: $(foreach c,$(HARDNESS_CELLS),$(DRAIN_AREA_DIR)/$(c).json)
define DRAIN_AREA_RUN
$(DRAIN_AREA_DIR)/$(1).json: $(BUILD)/ext/$(1).rc.spice $(BUILD)/gds/.done $(CHAR_CDL_$(1)) $(DRAIN_AREA_SRC)
	$(PY) -m char.drain_area --cell $(1) --out-dir $(DRAIN_AREA_DIR)
endef
$(foreach c,$(HARDNESS_CELLS),$(eval $(call DRAIN_AREA_RUN,$(c))))

# critical charge of every sensitive drain of the same cells in every stable state at every
# corner of spec.yaml hardening (char/qcrit.py): per cell and corner one ngspice session
# holds every vector; then the independent bench (char/qcrit_check.py) on them
#   make qcrit        build/study/qcrit/<cell>__<corner>.json
#   make qcrit-check  build/study/qcrit_check/<cell>__<corner>.json (tests judge the two)
QCRIT_CHECK_DIR := $(BUILD)/study/qcrit_check
QCRIT_SRC := $(CHAR_COMMON) char/qcrit.py char/nets.py char/models.py
QCRIT_RUNS := $(foreach c,$(HARDNESS_CELLS),$(foreach k,$(QCRIT_CORNERS),$(QCRIT_DIR)/$(c)__$(k).json))
QCRIT_CHECKS := $(patsubst $(QCRIT_DIR)/%,$(QCRIT_CHECK_DIR)/%,$(QCRIT_RUNS))

.PHONY: qcrit qcrit-check
ALL_TARGETS += qcrit qcrit-check
qcrit: $(QCRIT_RUNS)
qcrit-check: $(QCRIT_CHECKS)
define QCRIT_RUN
$(QCRIT_DIR)/$(1)__$(2).json: $(BUILD)/ext/$(1).rc.spice $(BUILD)/ext/$(QCRIT_LOAD).rc.spice $(CHAR_CDL_$(1)) $(MODELS_LIB) $(QCRIT_SRC)
	$(PY) -m char.qcrit --cell $(1) --corner $(2) --out $$@ --run-dir $(BUILD)/run/qcrit/$(1)__$(2)
$(QCRIT_CHECK_DIR)/$(1)__$(2).json: $(QCRIT_DIR)/$(1)__$(2).json char/qcrit_check.py
	$(PY) -m char.qcrit_check --cell $(1) --corner $(2) --out $$@ --run-dir $(BUILD)/run/qcrit_check/$(1)__$(2)
endef
$(foreach c,$(HARDNESS_CELLS),$(foreach k,$(QCRIT_CORNERS),$(eval $(call QCRIT_RUN,$(c),$(k)))))

# the body tie's side run (spec.yaml hardening.body_side, char/qcrit.py body_side)
#   make qcrit-body   build/study/qcrit/body_side.json (fails past body_side.rel_max)
.PHONY: qcrit-body
ALL_TARGETS += qcrit-body
qcrit-body: $(QCRIT_DIR)/body_side.json
$(QCRIT_DIR)/body_side.json: $(QCRIT_RUNS) $(QCRIT_SRC)
	$(PY) -m char.qcrit --body-side --out $@

# every terminal of one cell struck against the terminal that stands for its node
# (spec.yaml hardening.terminal_side, char/qcrit.py terminal_side)
#   make qcrit-terminal   build/study/qcrit/terminal_side.json (fails past terminal_side.rel_max)
.PHONY: qcrit-terminal
ALL_TARGETS += qcrit-terminal
qcrit-terminal: $(QCRIT_DIR)/terminal_side.json
$(QCRIT_DIR)/terminal_side.json: $(QCRIT_DIR)/$(QCRIT_TERMINAL_SIDE).json $(QCRIT_SRC)
	$(PY) -m char.qcrit --terminal-side --out $@
