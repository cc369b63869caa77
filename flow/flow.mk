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
#   make extract  R+C netlists of every logic cell for simulation (build/ext/<cell>.rc.spice),
#                 one step per cell: a cell whose extraction fails stops only the steps
#                 that read its netlist (make -k goes on with every other cell)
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

# One netlist per cell, from that cell's GDS (a GDS changed by hand is extracted again).
# flow.extract writes a netlist only when its extraction succeeds: a failed cell keeps
# its previous netlist, older than its GDS, so make tries it again and the tests refuse it.
# The stamp is every logic cell's netlist; its prerequisites are listed in char/char.mk,
# where the cell list (build/char/vars.mk) has been read.
RC_SRC := $(BUILD)/gds/.done $(FLOW_SRC) $(wildcard cells/cdl/*.cdl)
$(BUILD)/ext/%.rc.spice: $(BUILD)/gds/%.gds $(RC_SRC)
	$(PY) -m flow.extract $*
# a cell's GDS is written by `make cells` (the stamp above, written after every GDS):
# nothing to do here, and no prerequisite, or every GDS would be older than the stamp and
# every netlist made again by each `make`.  Precious: a file made through a pattern chain
# is otherwise removed by make as an intermediate
$(BUILD)/gds/%.gds: ;
.PRECIOUS: $(BUILD)/gds/%.gds $(BUILD)/ext/%.rc.spice

extract: $(BUILD)/ext/.rc.done
$(BUILD)/ext/.rc.done:
	@mkdir -p $(@D) && touch $@

xor: $(BUILD)/xor/.done
$(BUILD)/xor/.done: $(BUILD)/gds/.done $(FLOW_SRC)
	time $(PY) -m flow.xor
	touch $@
