# yarcs blocks and LEF view (included by the top Makefile; PY, BUILD from there).
#   make lef         - regenerate the LEF into build/lef and compare it with lib/lef/yarcs.lef
#   make lef-update  - write lib/lef/yarcs.lef from build/gds (then commit it)
# and for every block NAME of block/blocks.yaml (block = the join tree, ring, joinfork):
#   make NAME        - netlist (a generated block: its script), start-up proof (a block
#                      with a start input), place and route, merged GDS, SPEF per corner,
#                      timing, power-up in ngspice (a block with a start input):
#                      build/NAME/NAME.{src.v,logic.txt,def,odb,pwr.v,v,util,gds,
#                      <corner>.spef}, sta.rpt, powerup/powerup.json
#   make NAME-drc    - Magic drc(full) + kit KLayout deck + rules/yarcs_hv.drc on the
#                      flattened block: build/NAME/drc/summary.txt
#   make NAME-lvs    - Magic extraction vs write_verilog -include_pwr_gnd (netgen):
#                      build/NAME/lvs/summary.txt
# Each step prints its wall time (bash `time`).
.PHONY: lef lef-update
BLOCK_DIR := $(BUILD)/block
BLOCKS := $(shell $(PY) -m block.blocks names)
BLOCK_SRC := block/blocks.yaml $(wildcard block/*.v block/*.sdc block/*.tcl block/*.py) spec.yaml \
             $(wildcard lib/liberty/*.lib) cells/topologies.yaml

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

# one set of rules per block; $(1) is its name
define block_rules
.PHONY: $(1) $(1)-drc $(1)-lvs
$(1): $(BUILD)/$(1)/.done
$(BUILD)/$(1)/.done: $(BUILD)/lef/.checked $(BLOCK_SRC)
	time $(PY) block/run_block.py gen --block $(1)
	time $(PY) block/run_block.py logic --block $(1)
	time $(PY) block/run_block.py pnr --block $(1)
	time $(PY) -m block.signoff merge --block $(1)
	time $(PY) block/run_block.py rcx --block $(1)
	time $(PY) -m block.ring_powerup --block $(1)
	touch $$@

$(1)-drc: $(BUILD)/$(1)/drc/.pass
$(BUILD)/$(1)/drc/.pass: $(BUILD)/$(1)/.done
	time $(PY) -m block.signoff drc --block $(1)
	touch $$@

$(1)-lvs: $(BUILD)/$(1)/lvs/.pass
$(BUILD)/$(1)/lvs/.pass: $(BUILD)/$(1)/.done
	time $(PY) -m block.signoff lvs --block $(1)
	touch $$@

ALL_TARGETS += $(1) $(1)-drc $(1)-lvs
endef

ALL_TARGETS += lef
$(foreach b,$(BLOCKS),$(eval $(call block_rules,$(b))))
