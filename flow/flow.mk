# Physical verification (flow/) of every cell of cells/topologies.yaml:
#   make drc      Magic drc(full) + kit KLayout deck + rules/yarcs_hv.drc on the row context
#                 (every logic cell between two taps) and the abutment array (every side of
#                 every cell against every side of every cell, N/FS/FN/S, in groups of
#                 flow/arrays.py JUNCTIONS_PER_GROUP checked side by side, CHAR_JOBS or the
#                 cores at once), zero errors required (build/drc/summary.txt names the cell
#                 of each error; build/drc/ctx/ the contexts, build/drc/ctx_*/ each checker's
#                 results, which the tests read)
#   make lvs      Magic extraction + netgen vs each logic cell's CDL; taps and fillers by
#                 their connectivity test (build/ext/<cell>.lvs.spice, build/ext/lvs_summary.txt)
#   make extract  R+C netlists of every logic cell for simulation (build/ext/<cell>.rc.spice)
#   make xor      diff/poly/met1 XOR of every yarcs cell vs every kit cell (build/xor/xor_report.txt)
# Each step prints its wall time.
FLOW_SRC := $(filter-out rules/kit_anchors.py,$(wildcard flow/*.py flow/*.tcl rules/*.py rules/*.drc cells/*.py)) \
            spec.yaml cells/topologies.yaml

.PHONY: drc lvs extract xor
ALL_TARGETS += drc lvs extract xor

drc: $(BUILD)/drc/.done
$(BUILD)/drc/.done: $(BUILD)/gds/.done $(FLOW_SRC)
	time $(PY) -m flow.drc --signoff
	touch $@

lvs: $(BUILD)/ext/.lvs.done
$(BUILD)/ext/.lvs.done: $(BUILD)/gds/.done $(FLOW_SRC) $(wildcard cells/cdl/*.cdl)
	time $(PY) -m flow.lvs
	touch $@

# the stamp takes the time the step began: older than every netlist it wrote, so a rule
# that makes a netlist from the stamp finds the netlist up to date on the next run
extract: $(BUILD)/ext/.rc.done
$(BUILD)/ext/.rc.done: $(BUILD)/gds/.done $(FLOW_SRC) $(wildcard cells/cdl/*.cdl)
	@mkdir -p $(@D) && touch $@.start
	time $(PY) -m flow.extract
	mv $@.start $@

xor: $(BUILD)/xor/.done
$(BUILD)/xor/.done: $(BUILD)/gds/.done $(FLOW_SRC)
	time $(PY) -m flow.xor
	touch $@
