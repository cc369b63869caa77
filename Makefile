# yarcs: build every cell, view, the block and the report; run the sign-off tests.
#   make all     - sets itself up (Python venv, tool and kit check), then every cell of
#                  cells/topologies.yaml: GDS, DRC in context, LVS, R+C extraction, XOR,
#                  LEF, Liberty, Verilog, the routed block and the report
#   make test    - everything `all` builds, then the sign-off tests (pytest, NPROC workers)
#   make setup   - only the venv (.venv), the tool/kit check and the trimmed model library
# A second `make all` with nothing changed runs no step again.  Steps run NPROC at a time
# (default: every core the process may use); `make -jN all` chooses N.
SHELL := /bin/bash
PY := $(CURDIR)/.venv/bin/python
export PYTHONPATH := $(CURDIR)
NPROC ?= $(shell nproc)
BUILD := build
# steps run side by side, NPROC at once, unless the command line says -jN
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

.PHONY: setup all test cells report report-update gaps clean tools-check
.DEFAULT_GOAL := all

# The venv comes before anything else: the included makefiles read spec.yaml and the cell
# list through $(PY) while make parses them.  GNU make first remakes an included makefile
# that is out of date and then reads everything again, so on a fresh clone this builds
# .venv, then restarts with it in place.
ifeq ($(filter clean,$(MAKECMDGOALS)),)
-include $(BUILD)/.venv.mk
endif
$(BUILD)/.venv.mk: .venv/.done
	@mkdir -p $(@D)
	@echo "# the venv is ready ($(PY)); see the top Makefile" > $@

setup: .venv/.done tools-check models

# the kit's model library trimmed to the two g5v0d10v5 devices (char/models.py): every
# ngspice bench loads it in 0.35 s instead of 7 s; never committed
MODELS_LIB := $(BUILD)/models/sky130_g5v0d10v5.lib.spice
.PHONY: models
models: $(MODELS_LIB)
$(MODELS_LIB): char/models.py spec.yaml .venv/.done | tools-check
	$(PY) -m char.models --out $@

# Python 3.11 (the project's); pyenv's copy if the shims are not on PATH
PYTHON311 ?= $(firstword $(shell command -v python3.11) $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11))

.venv/.done: requirements.txt
	@test -n "$(PYTHON311)" || { echo "setup: python3.11 not found"; exit 1; }
	$(PYTHON311) -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# every tool the flow calls, and the kit; a missing one is named, with `nokit` for the kit
KIT_HVL ?= $(abspath $(CURDIR)/../shared/kit/sky130_fd_sc_hvl)
tools-check:
	@for t in magic netgen klayout ngspice openroad sta iverilog vvp; do \
	  command -v $$t >/dev/null || { echo "setup: tool '$$t' not on PATH"; exit 1; }; done
	@ldconfig -p 2>/dev/null | grep -q 'libngspice.so.0 ' || \
	  { echo "setup: ngspice's shared library libngspice.so.0 not found (char/ngrest.py loads it)"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A/libs.tech" || \
	  { echo "setup: nokit: PDK_ROOT unset or \$$PDK_ROOT/sky130A missing"; exit 1; }
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef" || \
	  { echo "setup: nokit: FLOW_HOME unset or its sky130hs tech LEF missing"; exit 1; }
	@test -d "$${YARCS_KIT_HVL:-$(KIT_HVL)}/cells" || \
	  { echo "setup: nokit: the kit's sky130_fd_sc_hvl is not at $${YARCS_KIT_HVL:-$(KIT_HVL)}"; exit 1; }
	@echo "setup: tools and kit present"

# every step below waits for the tool check (order-only: it never makes a step stale)
# rules/kit_anchors.py (the table's anchors in the kit, read by tests only) feeds no product
CELL_SRC := $(filter-out rules/kit_anchors.py,$(wildcard generators/*.py rules/*.py cells/*.py cells/cdl/*.cdl)) \
            cells/topologies.yaml spec.yaml
cells: $(BUILD)/gds/.done
$(BUILD)/gds/.done: $(CELL_SRC) .venv/.done | tools-check
	$(PY) -m generators.build_cells --jobs $(NPROC)
	touch $@

-include flow/flow.mk char/char.mk hardness/hardness.mk block/block.mk report/datasheet.mk study/study.mk report/bench.mk

# the report is regenerated into build/ and compared with the committed one (tests);
# `make report-update` refreshes report/REPORT.md after a change (then commit it)
REPORT_SRC := $(BUILD)/gds/.done report/make_report.py report/measured.yaml $(wildcard lib/liberty/*.lib) \
              $(foreach b,$(BLOCKS),$(BUILD)/$(b)/.done) $(BUILD)/keeper/margin.json $(BUILD)/study/c2_compare.json \
              $(DS_DIR)/.done $(RING_SIM_DIR)/extracted.json $(RING_SIM_DIR)/timing.json $(RING_SIM_DIR)/unwired.json \
              $(QCRIT_RUNS) $(QCRIT_CHECKS) $(QCRIT_DIR)/body_side.json \
              $(BUILD)/study/qcrit/.kit.done study/hardness.py study/folding.py study/folding_before.yaml \
              $(foreach c,$(HARDNESS_CELLS),$(DRAIN_AREA_DIR)/$(c).json)
report: $(BUILD)/report/REPORT.md
$(BUILD)/report/REPORT.md: $(REPORT_SRC)
	@mkdir -p $(@D)
	$(PY) report/make_report.py > $@.tmp && mv $@.tmp $@

report-update: report
	cp $(BUILD)/report/REPORT.md report/REPORT.md

gaps:
	@echo "== not yet built, not yet met (GAPS.md) =="; cat GAPS.md

# the steps that run a pool of their own (on the cores, in one job slot of make each) start
# first, once every cell's netlist is extracted (the per-cell characterisation and
# critical-charge runs wait for that too: char/char.mk CHAR_AFTER); the per-cell runs then
# fill the cores around them, so none of them is left alone at the end
POOLED_FIRST := c2-compare c2-compare-check keeper
all: setup cells $(POOLED_FIRST) $(ALL_TARGETS) report

test: setup
	$(MAKE) -j$(NPROC) all
	$(PY) -m pytest -n $(NPROC) -q tests

clean:
	rm -rf $(BUILD)
