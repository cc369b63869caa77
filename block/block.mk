# yarcs block and LEF view (included by the top Makefile; PY, BUILD from there).
#   make lef         - regenerate the LEF into build/lef and compare it with lib/lef/yarcs.lef
#   make lef-update  - write lib/lef/yarcs.lef from build/gds (then commit it)
#   make block       - place and route the C2 join tree, merged GDS, SPEF per corner, timing
#   make block-drc   - Magic drc(full) + kit KLayout deck + rules/yarcs_hv.drc on the block
#   make block-lvs   - Magic extraction vs write_verilog -include_pwr_gnd (netgen)
# Each step prints its wall time (bash `time`).
.PHONY: lef lef-update block block-drc block-lvs
BLOCK_DIR := $(BUILD)/block
BLOCK_SRC := block/block.v block/block.sdc $(wildcard block/*.tcl block/*.py) spec.yaml \
             $(wildcard lib/liberty/*.lib)

lef: $(BUILD)/lef/.checked
$(BUILD)/lef/.checked: $(BUILD)/gds/.done generators/lef.py lib/lef/yarcs.lef cells/topologies.yaml spec.yaml
	@mkdir -p $(BUILD)/lef
	time $(PY) -m generators.lef --out $(BUILD)/lef/yarcs.lef
	@cmp -s lib/lef/yarcs.lef $(BUILD)/lef/yarcs.lef || { \
	  echo "lef: lib/lef/yarcs.lef differs from a fresh regeneration ($(BUILD)/lef/yarcs.lef);"; \
	  echo "lef: run 'make lef-update' and commit lib/lef/yarcs.lef"; exit 1; }
	touch $@

lef-update: $(BUILD)/gds/.done
	$(PY) -m generators.lef

block: $(BLOCK_DIR)/.done
$(BLOCK_DIR)/.done: $(BUILD)/lef/.checked $(BLOCK_SRC)
	time $(PY) block/run_block.py pnr --out $(BLOCK_DIR)
	time $(PY) -m block.signoff merge --out $(BLOCK_DIR)
	time $(PY) block/run_block.py rcx --out $(BLOCK_DIR)
	touch $@

block-drc: $(BLOCK_DIR)/drc/.pass
$(BLOCK_DIR)/drc/.pass: $(BLOCK_DIR)/.done
	time $(PY) -m block.signoff drc --out $(BLOCK_DIR)
	touch $@

block-lvs: $(BLOCK_DIR)/lvs/.pass
$(BLOCK_DIR)/lvs/.pass: $(BLOCK_DIR)/.done
	time $(PY) -m block.signoff lvs --out $(BLOCK_DIR)
	touch $@

ALL_TARGETS += lef block block-drc block-lvs
