# yarcs

A SKY130 layout study and cell library: which two-input Muller C-element (C2) gives the
smallest radiation-hardened cell on the 4.07 um thick-oxide row, and what transistor folding
costs and buys there. Devices sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5, L = 0.5 um, 3.3 V.

On a fresh clone, on a machine of the `chip` kind (EDA tools on PATH, the kit in
`$PDK_ROOT`, ORFS in `$FLOW_HOME`, the kit's sky130_fd_sc_hvl in `../shared/kit`):

    make all            # sets itself up (Python venv, tool and kit check), then builds every
                        # cell of cells/topologies.yaml, its views, the routed block, the report
    make test           # the sign-off tests (pytest on all cores; builds what is missing first)

`make all` called again with nothing changed runs no step again.  Every ngspice bench loads the
kit's model library trimmed to the devices it simulates (char/models.py, made at set-up in
build/models/, never committed).  Steps run side by side on
every core the process may use; `make -jN all` (or `taskset`) sets how many.  Once every cell is
extracted, the steps that run a pool of their own (the C2 comparison, its check, the keeper
margin) start first, then the per-cell characterisation and critical-charge runs, the cells
with the most devices first, so no long run is left alone at the end.  CI runs `.ci/run`: exactly these two commands, in this order, then GAPS.md.

Adding a cell is adding its entry to cells/topologies.yaml and its hand-written CDL: every
stage (DRC in context and in the abutment array, LVS, extraction, XOR, LEF, Liberty,
Verilog, report) reads the cell list.

## Layout of the tree
| folder | holds |
|---|---|
| rules/ | `sky130_hv.py`: the ONE rule table (value, unit, kit source, checker); `yarcs_hv.drc`: our KLayout deck for the HV rules the kit deck does not check; `kit_anchors.py`: each rule's value tied to the kit's own statement of it (Magic tech file, KLayout deck, read at run time) or, where the kit states it nowhere, pinned with its periphery-rule source (`python -m rules.kit_anchors --table`) |
| cells/ | `topologies.yaml` (the topology list: kind, pins, function / statetable / tie, fingers, `split` (a device's fingers in stacked diffusion strips), an optional column-order hint, the kit's nearest cells), the hand-written CDL of every cell (its devices: type, nets, W, L; its .SUBCKT ports in the entry's pin order, input, output, power, bulk, the order of the LEF, Verilog and Liberty), `library.py`, which reads and checks both for every stage, `kit.py`, the kit's hvl cells read in place (size, Liberty figures per corner), and `liberty.py`, the one Liberty reader every floor uses |
| generators/ | klayout.db layout: the row template (`template.py`: the library row's levels from the rule table; `split_row` for a cell whose stacked strips do not fit it: one gate-contact level, its own nwell and hvntm edges between the library's kept at its sides), tap and fillers, `logic.py` (the one generator of every logic cell: column search, then among the orders within one site of the column bound the least drain area on the storage nets and then the least diffusion (spec.yaml `placement`, each storage net's bound over every single-strip arrangement written to `<cell>.gen.json` and checked on the GDS by tests/test_drain_bound.py), track-assignment router, pins on li1 pin tracks), `connect.py`: each drawn cell's own connectivity (every CDL net one piece on the drawn layers, no two nets joined, each device terminal drawn), checked before its GDS is written, so a cell that fails it is never a product; beside each GDS `<cell>.contacts.json`, the licons each source/drain column and gate contact is meant to hold (the most that fit at the rule's pitch; tests/test_contacts.py counts them on the GDS); the LEF writer |
| flow/ | Magic / KLayout / netgen scripts: DRC contexts (row, abutment array in groups checked side by side, a batch of many rows judged in one run, each error named by its row), DRC, LVS (many copies extracted in one Magic run; W and L to half a grid step; a failure names two ports on one net and a gate that floats, with its CDL device; netgen matches pins by name, so LVS also fails a CDL whose .SUBCKT port order is not the views', naming the cell and the ports out of place), extraction (one step per cell, so one cell's failure stops only its own targets), XOR against the kit |
| char/ | ngspice benches (leakage read as the current returning through VGND and VNB, where the extracted resistors' currents resolve to fA (`characterize.py` LEAK_GROUND); a C-element's arc deck through ngspice's shared library, `ngrest.py`: a longer step where the cell rests, spec.yaml `characterisation.rest_step`), Liberty and Verilog writers (the Liberty reader is cells/liberty.py), the independent re-simulation (`resim.py`), the keeper margin of ratioed cells (`keeper.py`, spec.yaml `keeper_margin`, `make keeper`); extracted nets named as the CDL names them (`nets.py`, also LVS's floating-gate finder) |
| hardness/ | the hardness measurements of the study: the exposed drain area per net of each C2 from the extracted AD/AS, checked against the GDS by geometry (`drain_area.py`, `drain_geometry.py`, spec.yaml `hardening.drain_area`, `make drain-area`), the critical charge of every sensitive drain (every terminal) in every stable state at every corner (`qcrit.py`: the engine, one ngspice session per cell and corner driven command by command (`session.py`), its search on the grid of spec.yaml `hardening.search` (`search.py`), `make qcrit`), its independent bench (`qcrit_check.py`, `make qcrit-check`), the body tie's side run (`make qcrit-body`), each state's minimum read for the Liberty, the datasheets and the report, its summary checked against its vectors (`results.py`, `make qcrit-minima`) |
| study/ | the C2 comparison (spec.yaml `c2_compare`): every C2 of the list beside the kit's o21a_1 + a21o_1 pair, both extracted, on one bench (`c2_compare.py`, `make c2-compare`), its independent check (`c2_check.py`, `make c2-compare-check`), the kit pair's Magic extraction (`kit_pair.py`), the kit's reference inverter measured by the hardness engine (`qcrit_kit.py`, `make qcrit-kit`), the report's hardness section (`hardness.py`), each C2's folded variants beside its unfolded one, both W groups of spec.yaml `folding` (`folding.py`: the plan of variants that fit the row, the row arithmetic, F4S beside F4) |
| block/ | every block of `blocks.yaml` through one OpenROAD flow (the C2 join tree, the four-stage control ring `ring.v` with its start-up proof `ring_logic.py`, a generated join/fork network `gen_block.py`), merge, block DRC/LVS; `ringsim/`: the routed ring extracted and simulated, its gate-level timing, beside the kit's ring |
| lib/ | committed views: LEF, Liberty per corner, Verilog |
| report/ | the short committed report; `datasheet.py`: one A4 page per cell (`make datasheets`, build/datasheet/); `bench.py` and `bench/`: the sign-off cost benchmark (`make bench`: the method before and HEAD, each as CI runs them, side by side, instrumented from outside; per step, cell and corner, a C-element's cost per device fitted over every C-element, the CI of GAPS.md's library projected on 2 and on 8 cores; report/BENCH.md, committed) |
| tests/ | sign-off tests; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere; `tests/products.py`: the tests that read make's products (DRC contexts and results, simcheck runs, cell GDS, LEF, the merged block) refuse one older than any input make lists for it; `tests/cases/spec_pins.yaml`: every sign-off number of spec.yaml and block/blocks.yaml that a limit fixes, with where it comes from (tests/test_spec_pins.py) |
| spec.yaml | the ONE spec file: corners, units, limits, block SDC, tolerances |
| GAPS.md | the ONE list CI prints: every cell, variant, view, measurement and damage case of the mission not yet built (a planned cell with its device count, which `make bench` projects the CI cost from), every figure not yet met (tests/test_gaps.py keeps it complete) |

Build products go to `build/` and are never committed.
