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
# the block names come from block/blocks.yaml through a generated include, made once the
# venv exists (as char/char.mk does)
BLOCK_VARS := $(BUILD)/blocks.mk
$(BLOCK_VARS): block/blocks.yaml block/blocks.py .venv/.done
	@mkdir -p $(@D)
	$(PY) -m block.blocks makevars > $@.tmp && mv $@.tmp $@
ifeq ($(strip $(MAKECMDGOALS)),)
include $(BLOCK_VARS)
else ifneq ($(filter-out $(CHAR_NOVARS_GOALS),$(MAKECMDGOALS)),)
include $(BLOCK_VARS)
endif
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
endef
$(foreach b,$(BLOCKS),$(eval $(call block_rules,$(b))))

# CI order: the blocks marked ci_first (the ring) before everything else of `make all`,
# the others after the cells' views
block_targets = $(foreach b,$(1),$(b) $(b)-drc $(b)-lvs)
ALL_TARGETS := lef $(call block_targets,$(BLOCKS_FIRST)) $(ALL_TARGETS) \
               $(call block_targets,$(filter-out $(BLOCKS_FIRST),$(BLOCKS)))

# The routed ring after extraction (spec.yaml ring_sim names the block):
#   make ring-sim     Magic R+C of the ring's merged GDS, flattened with net labels from its
#                     routed DEF and netlist (build/ring/sim/ring.rc.spice, build/ring/extraction.json),
#                     then ngspice at every corner of ring_sim from the supply ramp, start low, then
#                     running: held state, cycle time, energy per handshake (build/ring/extracted.json)
#   make ring-timing  OpenSTA's stage delays and SDF of the routed ring (Liberty and SPEF), the cycle
#                     time they predict, the ring in Icarus with that SDF, OpenSTA's energy per cycle
#                     (build/ring/timing.json; per corner build/ring/sim/sta_<corner>/)
#   make ring-kit     the same ring unwired, of our cells' extracted netlists and of kit cells
#                     extracted from the kit's GDS in place, ngspice and the Liberty (build/ring/unwired.json)
# Each runs its ngspice decks one at a time (one thread each): make -jN runs the steps side by side.
.PHONY: ring-sim ring-timing ring-kit
RING_SIM_BLOCK := $(shell $(PY) -m block.ringsim.sim block 2>/dev/null)
RING_SIM_DIR := $(BUILD)/$(RING_SIM_BLOCK)
RING_SIM_SRC := $(wildcard block/ringsim/*.py block/ringsim/*.tcl block/ringsim/*.tmpl block/*.v) block/blocks.yaml \
  spec.yaml char/common.py char/logic.py cells/topologies.yaml cells/library.py
ALL_TARGETS += ring-sim ring-timing ring-kit

ring-sim: $(RING_SIM_DIR)/extracted.json
$(RING_SIM_DIR)/extracted.json: $(RING_SIM_DIR)/.done $(BUILD)/ext/.rc.done $(RING_SIM_SRC) flow/magic_extract.tcl
	time $(PY) -m block.ringsim.sim extract
	time $(PY) -m block.ringsim.sim spice --jobs 1 --out $@

ring-timing: $(RING_SIM_DIR)/timing.json
$(RING_SIM_DIR)/timing.json: $(RING_SIM_DIR)/.done $(RING_SIM_SRC) $(wildcard lib/liberty/*.lib) lib/verilog/yarcs.v
	time $(PY) -m block.ringsim.timing --out $@

ring-kit: $(RING_SIM_DIR)/unwired.json
$(RING_SIM_DIR)/unwired.json: $(BUILD)/ext/.rc.done $(RING_SIM_SRC) $(wildcard lib/liberty/*.lib) \
  study/kit_pair.py flow/extract.py flow/magic_extract.tcl
	time $(PY) -m block.ringsim.sim unwired --jobs 1 --out $@
