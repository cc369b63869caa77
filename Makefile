# yarcs: build every cell, view, the block and the report; run the sign-off tests.
#   make setup   - Python venv (.venv) with requirements.txt; checks the EDA tools and the kit
#   make all     - cells, LEF, DRC, LVS, extraction, Liberty, Verilog, block, XOR, report
#   make test    - everything `all` builds, then the sign-off tests (pytest, all cores)
SHELL := /bin/bash
PY := $(CURDIR)/.venv/bin/python
export PYTHONPATH := $(CURDIR)
NPROC ?= $(shell nproc)
BUILD := build

.PHONY: setup all test cells report report-update gaps clean tools-check
.DEFAULT_GOAL := all

setup: .venv/.done tools-check

# Python 3.11 (the project's); pyenv's copy if the shims are not on PATH
PYTHON311 ?= $(firstword $(shell command -v python3.11) $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11))

.venv/.done: requirements.txt
	@test -n "$(PYTHON311)" || { echo "setup: python3.11 not found"; exit 1; }
	$(PYTHON311) -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# every tool the flow calls, and the kit; a missing one is named, with `nokit` for the kit
tools-check:
	@for t in magic netgen klayout ngspice openroad sta iverilog vvp; do \
	  command -v $$t >/dev/null || { echo "setup: tool '$$t' not on PATH"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A/libs.tech" || \
	  { echo "setup: nokit: PDK_ROOT unset or \$$PDK_ROOT/sky130A missing"; exit 1; }
	@echo "setup: tools and kit present"

CELL_SRC := $(wildcard generators/*.py rules/*.py) cells/topologies.yaml spec.yaml
cells: $(BUILD)/gds/.done
$(BUILD)/gds/.done: $(CELL_SRC) .venv/.done
	$(PY) -m generators.build_cells
	touch $@

-include flow/flow.mk char/char.mk block/block.mk

# the report is regenerated into build/ and compared with the committed one (tests);
# `make report-update` refreshes report/REPORT.md after a change (then commit it)
REPORT_SRC := $(BUILD)/gds/.done report/make_report.py report/measured.yaml $(wildcard lib/liberty/*.lib)
report: $(BUILD)/report/REPORT.md
$(BUILD)/report/REPORT.md: $(REPORT_SRC) $(filter block,$(ALL_TARGETS))
	@mkdir -p $(@D)
	$(PY) report/make_report.py > $@.tmp && mv $@.tmp $@

report-update: report
	cp $(BUILD)/report/REPORT.md report/REPORT.md

gaps:
	@echo "== figures not yet met (GAPS.md) =="; cat GAPS.md

all: cells $(ALL_TARGETS) report

test: setup gaps
	$(MAKE) -j$(NPROC) all
	$(PY) -m pytest -n $(NPROC) -q tests

clean:
	rm -rf $(BUILD)
