# One A4 datasheet per cell of cells/topologies.yaml (report/datasheet.py), two steps:
#   make datasheets   build/datasheet/<cell>.json: every figure a page shows, from the
#                     committed Liberty of every spec.yaml corner, the GDS boundary, the
#                     entry and the kit's nearest cells (read in place), and for the
#                     C-elements and spec.yaml hardening.references the critical charge
#                     per state and corner (make qcrit) and the drain areas (make
#                     drain-area); then build/datasheet/<cell>.pdf drawn from that JSON
#                     and build/gds/<cell>.gds
# The corners and library name come from build/char/vars.mk (char/char.mk).  A corner's
# Liberty that is not there yet is left to the step, which names the missing file; the
# critical-charge results and drain areas are built products (char/char.mk): the step
# waits for them.
DS_DIR := $(BUILD)/datasheet
DS_LIBS := $(wildcard $(foreach k,$(CHAR_CORNERS),lib/liberty/$(CHAR_LIBRARY)__$(k).lib))
DS_HARD := $(QCRIT_RUNS) $(foreach c,$(HARDNESS_CELLS),$(DRAIN_AREA_DIR)/$(c).json)
DS_DATA_SRC := report/datasheet.py cells/kit.py cells/library.py cells/liberty.py char/liberty.py char/logic.py char/area.py \
  char/common.py hardness/results.py hardness/qcrit.py hardness/drain_area.py spec.yaml cells/topologies.yaml \
  $(wildcard cells/cdl/*.cdl) $(DS_LIBS) $(BUILD)/gds/.done $(DS_HARD)

.PHONY: datasheets
ALL_TARGETS += datasheets

datasheets: $(DS_DIR)/.done
$(DS_DIR)/.data.done: $(DS_DATA_SRC) .venv/.done | tools-check
	time $(PY) -m report.datasheet data --out-dir $(DS_DIR) --gds-dir $(BUILD)/gds --qcrit-dir $(QCRIT_DIR) \
	  --drain-area-dir $(DRAIN_AREA_DIR)
	touch $@
$(DS_DIR)/.done: $(DS_DIR)/.data.done report/datasheet.py $(BUILD)/gds/.done
	time $(PY) -m report.datasheet pages --out-dir $(DS_DIR) --gds-dir $(BUILD)/gds
	touch $@
