# Physical verification (flow/): DRC, LVS, R+C extraction, XOR against the kit.
#   make drc      Magic drc(full) + kit KLayout deck + rules/yarcs_hv.drc on the tap|C2|tap
#                 row and the abutment array (build/drc/summary.txt); zero errors required
#   make lvs      Magic extraction + netgen vs cells/cdl (build/ext/<cell>.lvs.spice)
#   make extract  R+C netlists for simulation (build/ext/<cell>.rc.spice)
#   make xor      diff/poly/met1 XOR of every yarcs cell vs every kit cell (build/xor/xor_report.txt)
FLOW_SRC := $(wildcard flow/*.py flow/*.tcl rules/*.py rules/*.drc) spec.yaml cells/topologies.yaml

.PHONY: drc lvs extract xor
ALL_TARGETS += drc lvs extract xor

drc: $(BUILD)/drc/.done
$(BUILD)/drc/.done: $(BUILD)/gds/.done $(FLOW_SRC)
	$(PY) -m flow.drc --signoff
	touch $@

lvs: $(BUILD)/ext/.lvs.done
$(BUILD)/ext/.lvs.done: $(BUILD)/gds/.done $(FLOW_SRC) $(wildcard cells/cdl/*.cdl)
	$(PY) -m flow.lvs
	touch $@

extract: $(BUILD)/ext/.rc.done
$(BUILD)/ext/.rc.done: $(BUILD)/gds/.done $(FLOW_SRC) $(wildcard cells/cdl/*.cdl)
	$(PY) -m flow.extract
	touch $@

xor: $(BUILD)/xor/.done
$(BUILD)/xor/.done: $(BUILD)/gds/.done $(FLOW_SRC)
	$(PY) -m flow.xor
	touch $@
