# Characterisation and cell views (char/).
#   make char        Liberty of every spec.yaml corner from the extracted C2 netlist
#                    -> build/char/<library>__<corner>.lib (one ngspice session per corner)
#   make verilog     build/char/yarcs.v: UDP model + specify delays from the tt Liberty
#   make lib-update  copy build/char/*.lib to lib/liberty/ and yarcs.v to lib/verilog/
#   make simcheck    extracted netlist vs lib/verilog/yarcs.v on every state/input change,
#                    both corners, hold states held 100 ns (build/simcheck/report.txt)
# Corners and the library name come from spec.yaml.
CHAR_NETLIST := $(BUILD)/ext/yarcs_c2sym_f0.rc.spice
# words: library, typical (tt) corner, every corner
CHAR_SPEC := $(shell PYTHONPATH=$(CURDIR) $(PY) -c "from char.common import load_spec, typical_corner; \
  s = load_spec(); print(s['library'], typical_corner(s), *s['corners'])" 2>/dev/null)
CHAR_LIBRARY := $(word 1,$(CHAR_SPEC))
CHAR_CORNERS := $(wordlist 3,99,$(CHAR_SPEC))
CHAR_LIBS := $(foreach c,$(CHAR_CORNERS),$(BUILD)/char/$(CHAR_LIBRARY)__$(c).lib)
CHAR_TT_LIB := $(BUILD)/char/$(CHAR_LIBRARY)__$(word 2,$(CHAR_SPEC)).lib
CHAR_COMMON := char/common.py char/liberty.py spec.yaml cells/topologies.yaml
CHAR_SRC := $(CHAR_COMMON) char/characterize.py char/area.py char/benches/arcs.sp.tmpl \
  char/benches/session.sp.tmpl $(wildcard lib/lef/yarcs.lef)
CHAR_VERILOG_SRC := $(CHAR_COMMON) char/verilog_model.py char/stimulus.py
CHAR_SIM_SRC := $(CHAR_COMMON) char/simcheck.py char/stimulus.py char/vsim.py char/benches/simcheck.sp.tmpl

.PHONY: char verilog lib-update simcheck
ALL_TARGETS += char verilog simcheck

# the flow's extraction target makes the netlist
$(CHAR_NETLIST): $(BUILD)/ext/.rc.done

char: $(CHAR_LIBS)
	@test -n "$(CHAR_CORNERS)" || { echo "char: no corners read from spec.yaml (is $(PY) set up?)"; exit 1; }
$(BUILD)/char/$(CHAR_LIBRARY)__%.lib: $(CHAR_NETLIST) $(CHAR_SRC)
	$(PY) -m char.characterize --netlist $(CHAR_NETLIST) --corner $* \
	  --out-dir $(BUILD)/char --run-dir $(BUILD)/run/char

verilog: $(BUILD)/char/yarcs.v
$(BUILD)/char/yarcs.v: $(CHAR_TT_LIB) $(CHAR_VERILOG_SRC)
	$(PY) -m char.verilog_model --liberty $(CHAR_TT_LIB) --out $@

# copies only what changed, so an unchanged view keeps its time stamp
lib-update: $(CHAR_LIBS) $(BUILD)/char/yarcs.v
	@for f in $(CHAR_LIBS); do cmp -s $$f lib/liberty/$$(basename $$f) || \
	  { cp $$f lib/liberty/ && echo "lib-update: lib/liberty/$$(basename $$f)"; }; done
	@cmp -s $(BUILD)/char/yarcs.v lib/verilog/yarcs.v || \
	  { cp $(BUILD)/char/yarcs.v lib/verilog/yarcs.v && echo "lib-update: lib/verilog/yarcs.v"; }

simcheck: $(BUILD)/simcheck/report.txt
$(BUILD)/simcheck/report.txt: $(CHAR_NETLIST) lib/verilog/yarcs.v $(wildcard lib/liberty/*.lib) $(CHAR_SIM_SRC)
	@mkdir -p $(@D)
	$(PY) -m char.simcheck --netlist $(CHAR_NETLIST) --run-dir $(BUILD)/simcheck > $@.tmp || \
	  { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	@cat $@
