# Not yet built, not yet met

The ONE list CI prints (`.ci/run`, `make gaps`): every cell, variant, view, measurement and
damage case of the mission not yet built, and every figure not yet met, one row each.  A
row goes when its item is built and tested (tests/test_gaps.py: no row names a cell that
exists, and every planned variant of every C-element is built or has its row).  Nothing
else is skipped anywhere.  No release is cut while this list holds a row.

A cell's row stands for the cell with every view and gate an F0 cell passes: hand-written
CDL and entry, layout by the one generator, DRC (Magic, the kit deck, ours) between taps and
in the abutment array, LVS, R+C extraction, the extracted simulation against its Verilog at
every corner, Liberty per corner with the independent re-simulation, LEF, Verilog, XOR
against the kit, datasheet, every damage case of tests/test_damage_gates.py, and (a
C-element) its critical charge and drain area.  `devices`: the devices of its extracted
netlist (each finger one; the weak-feedback keeper stays one finger), which
report/bench.py projects the CI cost from.

| # | item | kind | what | devices | target | measured | issue |
|---|------|------|------|---------|--------|----------|-------|
| 1 | `yarcs_mutex` | sequential | phase 2: mutual-exclusion element with a metastability filter (two cross-coupled NAND2 and the filter); estimate | 12 | built, every gate | not built | – |
| 2 | `yarcs_c3sym_f0` | sequential | phase 2: three-input static symmetric C-element; estimate | 16 | built, every gate | not built | – |
| 3 | `yarcs_latchctl` | sequential | phase 2: four-phase latch controller; estimate | 20 | built, every gate | not built | – |
| 4 | study table | study | one row per C2 variant and the kit pair at tt, ss, ff: area, extracted delay, energy per transition, leakage, drain areas, minimum Qcrit per state; recomputed by an independent script | – | built | not built | 16 |
| 5 | study plots | study | area vs minimum Qcrit, Qcrit per state, sensitive drain area per state, delay and energy vs area, widths beside the folding paper's Table I | – | built | not built | 16 |
| 6 | Qcrit floor and recommendation | study | a critical-charge floor set from the F0 results by a rule in spec.yaml; the least-area variant meeting it | – | built | not built | 16 |
| 7 | pin-assignment study | study | phase 2: which input-pin assignment of the C-elements gives the least delay and the highest critical charge | – | built | not built | – |
| 8 | ring uses every cell | test | the four-stage ring placed and routed with every cell of the list: it holds one C2 of each topology (F0) on its loop and every inverter, buffer and tie; the 24 folded C2s (F2, F2N, F2P; x2 F2, F4, F4S) are routed in the join block and the join/fork block instead, since the ring's start-up proof (block/ring_logic.py) enumerates 2**bits states (15 gates today; 24 more would be 2**24 times as many) | – | built, proved | folded C2s not in the ring | 14 |
| 9 | CI cost of one more C-element per device | figure | report/BENCH.md: the CI CPU a C-element adds per device of its extracted netlist, after / before (spec.yaml bench.base_rev 723fac6, both runs side by side in one `make bench`); after holds the hardness engine's grid search with every terminal struck, the check's 9 charges, the characterisation's longer step where a C-element rests, KLU in the strike, check, re-simulation and simcheck transients, and the tests that no longer extract, run LVS or simulate again what make did | – | <= 0.2 (spec.yaml bench.marginal_frac_max) | 0.66 (33.9 s against 51.1 s per device) | 23 |
| 10 | CI of the planned library on 2 cores | figure | report/BENCH.md: the last fresh-clone CI on 2 cores scaled by the CPU the library GAPS.md plans (its C-elements at 23 s + 32.3 s per device, combinational cells at the mean, the abutment array's DRC by the square of the cell count) over the CPU of today's | – | <= 60 min (spec.yaml bench.ci_minutes_max) | 121 min projected (from the 2-core CI of a62b0b5, 2469 s; BENCH.md's CPU from the 629dd1b bench) | 23 |
| 11 | drain bound: yarcs_c2wf_f2n YB n | figure | the YB n-diffusion drawn beside its bound over every single-strip arrangement (generators/logic.py drain_bound; tests/test_drain_bound.py, by geometry on the GDS). The keeper pair MNK/MPK takes one gate column: with the p bound met (MPB and MPK share YB, 0.3815 um2) the n keeper's YB shares a boundary as wide as the p step (0.325 um); with the n bound met (MNB's fingers share YB) p keeps 0.5187 um2. The placer takes the least YB n + p (0.6377 um2, against 0.7581 before) | – | <= 0.2394 um2 (bound 0.2373 + one 0.005 um grid step across 0.42 um) | 0.2562 um2 | 24 |
| 12 | drain bound: yarcs_c2wf_f2p YB p | figure | the YB p-diffusion beside its bound, as row 11. With the n bound met (MNB shares YB with the keeper's MNK, 0.2415 um2) the keeper's MPK in that column shares YB with one MPB finger; the other pairing (MPB's two fingers share YB, MPK alone) gives p 0.3192 um2 but n 0.3591. The placer takes the least YB n + p (0.6475 um2, against 0.7651 before) | – | <= 0.3192 um2 (bound 0.3157 + one 0.005 um grid step across 0.70 um) | 0.4060 um2 | 24 |
| 13 | width over its column bound: yarcs_c2asym_x2_f4s | figure | the cell's width beside its column bound (tests/test_generators.py: less than a site over it). On the split row (one gate-contact level) every input whose columns lie apart crosses on met1 and each pin's bar holds the gap's two met1 tracks at its x; none of the eight 9.07 um orders (19 sites, nor 20 with a site of slack) routes with its pins within the router's count (generators/logic.py ROUTE_NODES; at shift 0 none did at 20,000 nodes either); the first that does is a 9.66 um order, 21 sites | – | < 9.55 um (column bound 9.07 + a site) | 10.08 um (21 sites) | 15 |
| 14 | CI of today's library on 8 cores | figure | a fresh-clone `HOME=$(mktemp -d) CI=true bash .ci/run` on 8 cores, nothing else running. The x2 group's twelve C2s (24 to 48 extracted devices each) take about two thirds of the characterisation CPU (9541 s of 14711 s summed over the runs of one build) and half of the critical-charge CPU; a fresh clone of this work, as first committed for CI (2026-12-19, before the pooled steps started first and the cells with the most devices first), spent about 78 min in `make all` alone | – | <= 60 min (spec.yaml bench.ci_minutes_max) | over 78 min (`make all` alone, fresh clone, 8 cores, 2026-12-19) | 15 |
