# The hardness measures (hardness/), for every C-element and spec.yaml hardening.references:
# the exposed drain area per net, the critical charge of every sensitive drain in every
# stable state at every hardening corner, its independent check and the side runs.  The
# cells, corners and load come from spec.yaml and the cell list through a generated
# include (build/hardness/vars.mk, hardness/makevars.py), made once the venv exists.
HARD_VARS := $(BUILD)/hardness/vars.mk
$(HARD_VARS): spec.yaml cells/topologies.yaml hardness/makevars.py char/makevars.py hardness/drain_area.py hardness/qcrit.py \
  char/common.py .venv/.done
	@mkdir -p $(@D)
	$(PY) -m hardness.makevars > $@.tmp && mv $@.tmp $@
ifeq ($(strip $(MAKECMDGOALS)),)
include $(HARD_VARS)
else ifneq ($(filter-out $(CHAR_NOVARS_GOALS),$(MAKECMDGOALS)),)
include $(HARD_VARS)
endif

# exposed drain area per net of every C-element and spec.yaml hardening.references
# (hardness/drain_area.py): the R+C netlist's AD/AS summed per net and diffusion type against
# the GDS's diffusion measured by geometry (hardness/drain_geometry.py), within
# spec.yaml hardening.drain_area
#   make drain-area  build/study/drain_area/<cell>.json (a disagreement keeps the previous
#                    one, writes <cell>.rejected.json and fails naming the cell and the net)
DRAIN_AREA_DIR := $(BUILD)/study/drain_area
DRAIN_AREA_SRC := $(CHAR_COMMON) hardness/drain_area.py hardness/drain_geometry.py char/nets.py rules/sky130_hv.py

.PHONY: drain-area
ALL_TARGETS += drain-area
drain-area: $(foreach c,$(HARDNESS_CELLS),$(DRAIN_AREA_DIR)/$(c).json)
define DRAIN_AREA_RUN
$(DRAIN_AREA_DIR)/$(1).json: $(BUILD)/ext/$(1).rc.spice $(BUILD)/gds/.done $(CHAR_CDL_$(1)) $(DRAIN_AREA_SRC)
	$(PY) -m hardness.drain_area --cell $(1) --out-dir $(DRAIN_AREA_DIR)
endef
$(foreach c,$(HARDNESS_CELLS),$(eval $(call DRAIN_AREA_RUN,$(c))))

# critical charge of every sensitive drain of the same cells in every stable state at every
# corner of spec.yaml hardening (hardness/qcrit.py): per cell and corner one ngspice session
# holds every vector; then the independent bench (hardness/qcrit_check.py) on them
#   make qcrit        build/study/qcrit/<cell>__<corner>.json
#   make qcrit-check  build/study/qcrit_check/<cell>__<corner>.json (tests judge the two)
QCRIT_CHECK_DIR := $(BUILD)/study/qcrit_check
QCRIT_SRC := $(CHAR_COMMON) hardness/qcrit.py hardness/search.py hardness/session.py char/nets.py char/models.py
# the cells with the most devices first: the order make starts the runs in (char/char.mk)
QCRIT_RUNS := $(foreach c,$(HARDNESS_CELLS_BY_COST),$(foreach k,$(QCRIT_CORNERS),$(QCRIT_DIR)/$(c)__$(k).json))
QCRIT_CHECKS := $(patsubst $(QCRIT_DIR)/%,$(QCRIT_CHECK_DIR)/%,$(QCRIT_RUNS))

.PHONY: qcrit qcrit-check
ALL_TARGETS += qcrit qcrit-check
qcrit: $(QCRIT_RUNS)
qcrit-check: $(QCRIT_CHECKS)
define QCRIT_RUN
$(QCRIT_DIR)/$(1)__$(2).json: $(BUILD)/ext/$(1).rc.spice $(BUILD)/ext/$(QCRIT_LOAD).rc.spice $(CHAR_CDL_$(1)) $(MODELS_LIB) $(QCRIT_SRC) \
  | $(BUILD)/ext/.rc.done
# (order-only, after every cell's extraction: char/char.mk CHAR_AFTER says why)
	$(PY) -m hardness.qcrit --cell $(1) --corner $(2) --out $$@ --run-dir $(BUILD)/run/qcrit/$(1)__$(2)
$(QCRIT_CHECK_DIR)/$(1)__$(2).json: $(QCRIT_DIR)/$(1)__$(2).json hardness/qcrit_check.py hardness/results.py
	$(PY) -m hardness.qcrit_check --cell $(1) --corner $(2) --out $$@ --run-dir $(BUILD)/run/qcrit_check/$(1)__$(2)
endef
$(foreach c,$(HARDNESS_CELLS),$(foreach k,$(QCRIT_CORNERS),$(eval $(call QCRIT_RUN,$(c),$(k)))))

# the body tie's side run (spec.yaml hardening.body_side, hardness/qcrit.py body_side)
#   make qcrit-body   build/study/qcrit/body_side.json (fails past body_side.rel_max)
.PHONY: qcrit-body
ALL_TARGETS += qcrit-body
qcrit-body: $(QCRIT_DIR)/body_side.json
$(QCRIT_DIR)/body_side.json: $(QCRIT_DIR)/$(QCRIT_BODY_SIDE).json $(QCRIT_SRC)
	$(PY) -m hardness.qcrit --body-side --out $@

# each C-element's minimum critical charge per corner, for the Liberty (char/merge.py):
# the engine's results read by hardness/results.py, each summary checked against its own
# vectors first; a corner outside hardening.corners gets a note
#   make qcrit-minima   build/study/qcrit/minima__<corner>.json
.PHONY: qcrit-minima
qcrit-minima: $(foreach k,$(CHAR_CORNERS),$(QCRIT_DIR)/minima__$(k).json)
define QCRIT_MINIMA
$(QCRIT_DIR)/minima__$(1).json: $(if $(filter $(1),$(QCRIT_CORNERS)),$(foreach c,$(HARDNESS_CELLS_BY_COST),$(QCRIT_DIR)/$(c)__$(1).json)) \
  hardness/results.py hardness/qcrit.py $(CHAR_COMMON)
	$(PY) -m hardness.results --corner $(1) --qcrit-dir $(QCRIT_DIR)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call QCRIT_MINIMA,$(k))))
