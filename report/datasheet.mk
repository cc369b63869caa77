# One A4 datasheet per cell of cells/topologies.yaml (report/datasheet.py), two steps:
#   make datasheets   build/datasheet/<cell>.json: every figure a page shows, from the
#                     committed Liberty of every spec.yaml corner, the GDS boundary, the
#                     entry and the kit's nearest cells (read in place); then
#                     build/datasheet/<cell>.pdf drawn from that JSON and build/gds/<cell>.gds
# The corners and library name come from build/char/vars.mk (char/char.mk).  A corner's
# Liberty that is not there yet is left to the step, which names the missing file.
DS_DIR := $(BUILD)/datasheet
DS_LIBS := $(wildcard $(foreach k,$(CHAR_CORNERS),lib/liberty/$(CHAR_LIBRARY)__$(k).lib))
DS_DATA_SRC := report/datasheet.py cells/kit.py cells/library.py char/liberty.py char/logic.py char/area.py \
  char/common.py spec.yaml cells/topologies.yaml $(wildcard cells/cdl/*.cdl) $(DS_LIBS) $(BUILD)/gds/.done

.PHONY: datasheets
ALL_TARGETS += datasheets

datasheets: $(DS_DIR)/.done
$(DS_DIR)/.data.done: $(DS_DATA_SRC) .venv/.done | tools-check
	time $(PY) -m report.datasheet data --out-dir $(DS_DIR) --gds-dir $(BUILD)/gds
	touch $@
$(DS_DIR)/.done: $(DS_DIR)/.data.done report/datasheet.py $(BUILD)/gds/.done
	time $(PY) -m report.datasheet pages --out-dir $(DS_DIR) --gds-dir $(BUILD)/gds
	touch $@
