# The C2 comparison (study/): every C2 of cells/topologies.yaml beside the kit's cheapest C2
# of kit cells (spec.yaml c2_compare), both extracted, on one bench.
#   make c2-kit            the kit pair's cells extracted by Magic from the kit's GDS, read in
#                          place, and the pair's netlist (build/study/kit/)
#   make c2-compare        the bench: one ngspice run per C2 and corner
#                          (build/study/c2_compare.json; runs in build/run/study/c2_compare)
#   make c2-compare-check  the independent check, other decks (build/study/c2_compare_check.json);
#                          tests/test_study_c2_compare.py judges the table against it
# The bench and the check each run their ngspice processes side by side on STUDY_JOBS,
# else $CHAR_JOBS or the cores (like char.keeper): one job slot of make each, started
# before the per-cell runs (the top Makefile's POOLED_FIRST), so neither is left at the end.
STUDY_JOBS ?=
STUDY_SRC := $(wildcard study/*.py study/benches/*.tmpl) char/common.py char/logic.py char/characterize.py \
  char/area.py cells/library.py cells/topologies.yaml spec.yaml

.PHONY: c2-kit c2-compare c2-compare-check
ALL_TARGETS += c2-compare c2-compare-check

c2-kit: $(BUILD)/study/kit/.done
$(BUILD)/study/kit/.done: study/kit_pair.py study/c2_compare.py flow/extract.py flow/lvs.py flow/magic_extract.tcl \
  spec.yaml | tools-check
	@mkdir -p $(@D)
	time $(PY) -m study.kit_pair
	touch $@

c2-compare: $(BUILD)/study/c2_compare.json
# every netlist by name, not through the stamp build/ext/.rc.done (char/char.mk CHAR_AFTER)
$(BUILD)/study/c2_compare.json: $(BUILD)/study/kit/.done $(EXT_NETLISTS) $(BUILD)/gds/.done $(STUDY_SRC)
	time $(PY) -m study.c2_compare $(if $(STUDY_JOBS),--jobs $(STUDY_JOBS)) --out $@

c2-compare-check: $(BUILD)/study/c2_compare_check.json
$(BUILD)/study/c2_compare_check.json: $(BUILD)/study/kit/.done $(EXT_NETLISTS) lib/lef/yarcs.lef $(STUDY_SRC)
	time $(PY) -m study.c2_check $(if $(STUDY_JOBS),--jobs $(STUDY_JOBS)) --out $@

# the kit's reference cells of spec.yaml hardening.kit_references (study/qcrit_kit.py):
# extracted from the kit's GDS in place, critical charge at every corner and drain area
#   make qcrit-kit    build/study/qcrit/<kit cell>__<corner>.json, build/study/drain_area/<kit cell>.json
.PHONY: qcrit-kit
ALL_TARGETS += qcrit-kit
qcrit-kit: $(BUILD)/study/qcrit/.kit.done
$(BUILD)/study/qcrit/.kit.done: study/qcrit_kit.py study/kit_pair.py flow/extract.py hardness/qcrit.py char/nets.py \
  hardness/drain_area.py hardness/drain_geometry.py $(BUILD)/ext/$(QCRIT_LOAD).rc.spice $(MODELS_LIB) spec.yaml | tools-check
	@mkdir -p $(@D)
	$(PY) -m study.qcrit_kit
	touch $@
