# Sign-off cost (`make bench`)

Both methods run as CI runs them (`make all`, then `make test`) side by side on one machine, each on 4 cores of its own: before = `723fac6`, after = `629dd1b`.  CPU seconds (user + system, every process), attributed as report/bench.py says.  Regenerate with `make bench` (about twice a CI run's wall time).

## Whole run

| | before | after | after / before |
|---|---|---|---|
| CPU, make all + make test (s) | 15050 | 10290 | 0.68 |
| wall on 4 cores (s) | 4123 | 2895 | 0.70 |
| the library's own (no cell named) (s) | 2450 | 1778 | |

## Per step (CPU s; make steps by module, tests by file)

| step | before | after | after / before |
|---|---|---|---|
| char.characterize | 3451.8 | 3117.0 | 0.90 |
| char.qcrit | 3336.4 | 0.0 | 0.00 |
| tests/test_char_leakage.py | 1883.2 | 141.4 | 0.08 |
| tests/test_char_resim.py | 93.2 | 1657.0 | 17.78 |
| char.qcrit_check | 1519.0 | 0.0 | 0.00 |
| hardness.qcrit | – | 1206.5 | new |
| tests/test_damage_gates.py | 731.5 | 439.5 | 0.60 |
| char.simcheck | 633.9 | 487.8 | 0.77 |
| hardness.qcrit_check | – | 506.9 | new |
| flow.drc | 460.5 | 477.1 | 1.04 |
| char.keeper | 398.8 | 374.2 | 0.94 |
| tests/test_reproducible.py | 378.3 | 55.9 | 0.15 |
| generators.build_cells | 370.7 | 36.7 | 0.10 |
| study.c2_check | 217.7 | 232.0 | 1.07 |
| tests/test_drc_signoff.py | 158.8 | 191.3 | 1.20 |
| tests/test_extract_rc.py | 151.7 | 21.1 | 0.14 |
| tests/test_generators.py | 135.5 | 57.2 | 0.42 |
| study.c2_compare | 133.1 | 133.4 | 1.00 |
| tests/test_lvs_cells.py | 107.2 | 102.6 | 0.96 |
| tests/test_char_rest.py | – | 93.8 | new |
| block.ringsim.sim unwired | 82.1 | 90.4 | 1.10 |
| block.signoff drc | 47.3 | 55.8 | 1.18 |
| block/run_block.py pnr | 42.5 | 48.1 | 1.13 |
| block.ringsim.sim spice | 46.3 | 43.6 | 0.94 |
| tests/test_block_flow.py | 32.4 | 44.8 | 1.39 |
| tests/test_models.py | 37.1 | 41.2 | 1.11 |
| tests/test_extract_failures.py | 39.4 | 32.4 | 0.82 |
| tests/test_joinfork_block.py | 32.3 | 30.7 | 0.95 |
| tests/test_keeper_margin.py | 30.9 | 31.1 | 1.01 |
| tests/test_char_settle.py | 29.9 | 28.4 | 0.95 |
| report.datasheet pages | 22.3 | 29.7 | 1.33 |
| tests/test_ring.py | 18.9 | 25.6 | 1.35 |
| tests/test_drc_gate.py | 22.9 | 25.5 | 1.11 |
| tests/test_char_tie.py | 24.2 | 24.7 | 1.02 |
| tests/test_liberty_regression.py | 23.5 | 19.2 | 0.82 |
| block.ring_powerup | 17.9 | 23.2 | 1.30 |
| tests/test_rules_table.py | 22.7 | 10.4 | 0.46 |
| flow.extract | 19.6 | 22.5 | 1.14 |
| flow.lvs | 19.6 | 19.7 | 1.01 |
| tests/test_keeper_failures.py | 19.2 | 19.4 | 1.01 |
| tests/test_verilog_model.py | 14.4 | 17.4 | 1.21 |
| tests/test_report.py | 16.8 | 14.8 | 0.88 |
| tests/test_qcrit.py | 10.8 | 16.6 | 1.54 |
| .venv/bin/pip | 15.5 | 15.4 | 1.00 |
| tests/test_lef_view.py | 12.0 | 15.1 | 1.26 |
| tests/test_drain_area.py | 8.8 | 14.2 | 1.61 |
| tests/test_rules_deck.py | 13.7 | 14.1 | 1.03 |
| tests/test_char_simcheck.py | 14.0 | 13.0 | 0.93 |
| tests/test_xor_kit.py | 13.1 | 13.8 | 1.05 |
| flow.xor | 13.6 | 13.5 | 0.99 |
| tests/test_block_failures.py | 8.7 | 12.3 | 1.42 |
| char.drain_area | 11.3 | 0.0 | 0.00 |
| hardness.drain_area | – | 11.0 | new |
| tests/test_generator_search.py | – | 10.5 | new |
| tests/test_char_errors.py | 9.8 | 10.5 | 1.07 |
| tests/test_ring_sim.py | 8.8 | 10.1 | 1.14 |
| study.qcrit_kit | 9.6 | 6.7 | 0.70 |
| mkdir | 7.1 | 6.6 | 0.93 |
| tests/test_datasheet.py | 7.1 | 6.3 | 0.89 |
| block.signoff lvs | 6.0 | 6.7 | 1.11 |
| mv | 6.5 | 5.7 | 0.88 |
| block/run_block.py rcx | 4.4 | 5.7 | 1.30 |
| /root/.py | 4.9 | 4.9 | 1.00 |
| block.ringsim.timing | 4.5 | 4.2 | 0.94 |
| report/make_report.py | 4.1 | 3.9 | 0.95 |
| tests/test_liberty_sta.py | 3.7 | 4.0 | 1.11 |
| tests/test_imports.py | – | 3.1 | new |
| block.ringsim.sim | 3.0 | 2.8 | 0.93 |
| tests/test_contacts.py | 2.7 | 2.6 | 0.96 |
| study.kit_pair | 2.2 | 1.8 | 0.81 |
| report.datasheet data | 2.0 | 2.0 | 0.99 |
| tests/test_qcrit_search.py | – | 2.0 | new |
| tests/test_char_make.py | 1.8 | 2.0 | 1.11 |
| block/run_block.py logic | 1.9 | 1.9 | 1.00 |
| char.merge | 1.5 | 1.8 | 1.20 |
| block.ringsim.sim extract | 1.8 | 1.8 | 1.01 |
| touch | 1.4 | 1.6 | 1.09 |
| block.signoff merge | 1.2 | 1.5 | 1.24 |
| tests/test_spec_pins.py | 1.4 | 0.9 | 0.60 |
| hardness.results | – | 1.2 | new |
| tests/test_rules_anchors.py | 1.1 | 1.0 | 0.91 |

## Per cell (CPU s over every step and test; devices of the extracted netlist)

| cell | devices | before | after | after per device |
|---|---|---|---|---|
| yarcs_tap | – | 2 | 1 | – |
| yarcs_fill_1 | – | 3 | 2 | – |
| yarcs_fill_2 | – | 3 | 2 | – |
| yarcs_c2sym_f0 | 12 | 715 | 352 | 29.4 |
| yarcs_c2sym_f2 | 24 | 1187 | 722 | 30.1 |
| yarcs_c2sym_f2n | 18 | 975 | 695 | 38.6 |
| yarcs_c2sym_f2p | 18 | 828 | 540 | 30.0 |
| yarcs_c2wf_f0 | 8 | 538 | 367 | 45.9 |
| yarcs_c2wf_f2 | 14 | 746 | 568 | 40.5 |
| yarcs_c2wf_f2n | 11 | 564 | 441 | 40.1 |
| yarcs_c2wf_f2p | 11 | 602 | 434 | 39.4 |
| yarcs_c2vb_f0 | 12 | 749 | 446 | 37.1 |
| yarcs_c2vb_f2 | 24 | 1236 | 832 | 34.7 |
| yarcs_c2vb_f2n | 18 | 1101 | 754 | 41.9 |
| yarcs_c2vb_f2p | 18 | 903 | 589 | 32.7 |
| yarcs_c2asym_f0 | 8 | 361 | 223 | 27.9 |
| yarcs_c2asym_f2 | 16 | 649 | 443 | 27.7 |
| yarcs_c2asym_f2n | 12 | 447 | 284 | 23.7 |
| yarcs_c2asym_f2p | 12 | 447 | 304 | 25.3 |
| yarcs_inv_x1 | 2 | 76 | 63 | 31.5 |
| yarcs_inv_x2 | 4 | 63 | 59 | 14.9 |
| yarcs_inv_x4 | 8 | 82 | 82 | 10.2 |
| yarcs_buf_x1 | 4 | 63 | 60 | 14.9 |
| yarcs_buf_x2 | 6 | 70 | 68 | 11.4 |
| yarcs_buf_x4 | 10 | 92 | 89 | 8.9 |
| yarcs_tiehi | 2 | 42 | 38 | 19.1 |
| yarcs_tielo | 2 | 56 | 54 | 26.9 |

## Per cell and corner (CPU s)

| cell | ff_n40C_3v60 before / after | ss_100C_3v00 before / after | tt_025C_3v30 before / after |
|---|---|---|---|
| yarcs_c2sym_f0 | 135 / 72 | 141 / 123 | 330 / 115 |
| yarcs_c2sym_f2 | 303 / 179 | 327 / 301 | 449 / 167 |
| yarcs_c2sym_f2n | 200 / 122 | 235 / 394 | 457 / 113 |
| yarcs_c2sym_f2p | 209 / 117 | 242 / 243 | 302 / 124 |
| yarcs_c2wf_f0 | 87 / 62 | 109 / 91 | 210 / 83 |
| yarcs_c2wf_f2 | 152 / 93 | 190 / 197 | 214 / 99 |
| yarcs_c2wf_f2n | 113 / 81 | 129 / 134 | 159 / 80 |
| yarcs_c2wf_f2p | 120 / 80 | 146 / 132 | 169 / 76 |
| yarcs_c2vb_f0 | 129 / 87 | 154 / 199 | 408 / 121 |
| yarcs_c2vb_f2 | 304 / 187 | 341 / 375 | 474 / 188 |
| yarcs_c2vb_f2n | 228 / 138 | 242 / 425 | 532 / 127 |
| yarcs_c2vb_f2p | 224 / 134 | 261 / 259 | 335 / 137 |
| yarcs_c2asym_f0 | 84 / 48 | 80 / 75 | 157 / 61 |
| yarcs_c2asym_f2 | 158 / 110 | 181 / 186 | 240 / 93 |
| yarcs_c2asym_f2n | 115 / 70 | 129 / 104 | 151 / 64 |
| yarcs_c2asym_f2p | 115 / 82 | 124 / 114 | 155 / 66 |
| yarcs_inv_x1 | 17 / 13 | 16 / 15 | 22 / 14 |
| yarcs_inv_x2 | 11 / 10 | 13 / 13 | 16 / 12 |
| yarcs_inv_x4 | 17 / 16 | 17 / 23 | 22 / 18 |
| yarcs_buf_x1 | 11 / 12 | 14 / 14 | 16 / 13 |
| yarcs_buf_x2 | 13 / 15 | 15 / 17 | 19 / 15 |
| yarcs_buf_x4 | 18 / 22 | 21 / 22 | 27 / 22 |
| yarcs_tiehi | 6 / 5 | 5 / 5 | 7 / 7 |
| yarcs_tielo | 20 / 18 | 7 / 6 | 9 / 9 |

## Marginal cost of one more cell over the whole CI (three corners)

| | before | after | after / before | target |
|---|---|---|---|---|
| a C-element (mean of 16) (s) | 753 | 500 | 0.66 | |
| a C-element per device (s) | 51.1 | 33.9 | 0.66 | <= 0.2 |
| a combinational cell (mean of 6) (s) | 74 | 70 | 0.94 | |

C-element cost after = 23 s + 32.3 s per device (least squares over the 16 C-elements).

## The planned library (GAPS.md)

23 more cells (22 logic cells now, 45 planned): +18373 s CPU for the cells (C-elements by the fit above, combinational ones at the mean), +1519 s for the steps that grow with the cell count (spec.yaml bench.scaling), 30182 s CPU in all.

Projected CI wall on 2 cores: 121 min (the last fresh-clone CI on 2 cores, 2469 s, scaled by the CPU planned / the CPU after); limit 60 min (spec.yaml bench.ci_minutes_max).

Projected CI wall on 8 cores: 44 min (the last fresh-clone CI on 8 cores, 908 s, scaled by the CPU planned / the CPU after); limit 60 min (spec.yaml bench.ci_minutes_max).


## The new characterisation against the committed Liberty (made by the method before)

Largest relative difference per entry type and corner (its absolute size, its cell); the regression gate allows 1 % or 0.5 ps (spec.yaml tolerances.liberty_regression).

| entry | ff_n40C_3v60 | ss_100C_3v00 | tt_025C_3v30 |
|---|---|---|---|
| area | 0.000 % (0, yarcs_tap) | 0.000 % (0, yarcs_tap) | 0.000 % (0, yarcs_tap) |
| capacitance | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| cell_fall | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| cell_leakage_power | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| cell_rise | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| fall_capacitance | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| fall_power | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| fall_transition | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| function | 0.000 % (0, yarcs_tiehi) | 0.000 % (0, yarcs_tiehi) | 0.000 % (0, yarcs_tiehi) |
| leakage_power | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| max_capacitance | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| max_transition | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| rise_capacitance | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| rise_power | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| rise_transition | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| yarcs_qcrit_min_fc | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |

## The last fresh-clone CI (`HOME=$(mktemp -d) CI=true bash .ci/run`)

- 2 cores (taskset): 2469 s; 8 cores: 908 s (report/measured.yaml, 2026-12-19).

<!-- hardness: report/bench.py hardness -->
## The hardness engine (`make qcrit qcrit-check qcrit-body qcrit-kit`)

CPU seconds of the ngspice runs each result records (hardness/qcrit.py, hardness/qcrit_check.py): the engine (its operating points and its one strike session per cell and corner: every vector, every pulse of the corner) and the independent check.  Regenerate with `.venv/bin/python -m report.bench hardness`.

| cell | corner | vectors | pulses | transients a vector and pulse | engine (s) | check (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hvl__inv_1 | ff_n40C_3v60 | 2 | 1 | 10.5 | 1.4 | 0.0 |
| sky130_fd_sc_hvl__inv_1 | ss_100C_3v00 | 2 | 1 | 9.5 | 1.4 | 0.0 |
| sky130_fd_sc_hvl__inv_1 | tt_025C_3v30 | 2 | 3 | 12.5 | 2.2 | 0.0 |
| yarcs_c2asym_f0 | ff_n40C_3v60 | 24 | 1 | 5.9 | 8.2 | 4.0 |
| yarcs_c2asym_f0 | ss_100C_3v00 | 24 | 1 | 6.4 | 9.8 | 4.0 |
| yarcs_c2asym_f0 | tt_025C_3v30 | 24 | 3 | 6.5 | 18.1 | 8.7 |
| yarcs_c2asym_f2 | ff_n40C_3v60 | 48 | 1 | 3.5 | 16.4 | 7.3 |
| yarcs_c2asym_f2 | ss_100C_3v00 | 48 | 1 | 3.6 | 14.4 | 6.5 |
| yarcs_c2asym_f2 | tt_025C_3v30 | 48 | 1 | 3.5 | 17.5 | 6.5 |
| yarcs_c2asym_f2n | ff_n40C_3v60 | 38 | 1 | 4.2 | 12.5 | 4.8 |
| yarcs_c2asym_f2n | ss_100C_3v00 | 38 | 1 | 4.4 | 9.9 | 5.2 |
| yarcs_c2asym_f2n | tt_025C_3v30 | 38 | 1 | 4.4 | 13.0 | 5.0 |
| yarcs_c2asym_f2p | ff_n40C_3v60 | 34 | 1 | 4.5 | 9.4 | 5.3 |
| yarcs_c2asym_f2p | ss_100C_3v00 | 34 | 1 | 4.8 | 13.1 | 5.1 |
| yarcs_c2asym_f2p | tt_025C_3v30 | 34 | 1 | 4.6 | 12.0 | 7.0 |
| yarcs_c2sym_f0 | ff_n40C_3v60 | 38 | 1 | 5.5 | 19.3 | 7.2 |
| yarcs_c2sym_f0 | ss_100C_3v00 | 38 | 1 | 5.5 | 15.9 | 7.5 |
| yarcs_c2sym_f0 | tt_025C_3v30 | 38 | 3 | 5.6 | 38.3 | 26.1 |
| yarcs_c2sym_f2 | ff_n40C_3v60 | 76 | 1 | 3.2 | 37.5 | 13.2 |
| yarcs_c2sym_f2 | ss_100C_3v00 | 76 | 1 | 3.3 | 38.1 | 16.0 |
| yarcs_c2sym_f2 | tt_025C_3v30 | 76 | 1 | 3.3 | 37.8 | 15.7 |
| yarcs_c2sym_f2n | ff_n40C_3v60 | 57 | 1 | 3.9 | 19.3 | 12.0 |
| yarcs_c2sym_f2n | ss_100C_3v00 | 57 | 1 | 4.0 | 29.0 | 10.6 |
| yarcs_c2sym_f2n | tt_025C_3v30 | 57 | 1 | 4.0 | 25.7 | 9.9 |
| yarcs_c2sym_f2p | ff_n40C_3v60 | 57 | 1 | 4.0 | 19.9 | 11.8 |
| yarcs_c2sym_f2p | ss_100C_3v00 | 57 | 1 | 4.2 | 22.7 | 13.9 |
| yarcs_c2sym_f2p | tt_025C_3v30 | 57 | 1 | 4.2 | 22.8 | 9.3 |
| yarcs_c2vb_f0 | ff_n40C_3v60 | 54 | 1 | 5.3 | 20.2 | 6.5 |
| yarcs_c2vb_f0 | ss_100C_3v00 | 54 | 1 | 6.4 | 24.5 | 6.4 |
| yarcs_c2vb_f0 | tt_025C_3v30 | 54 | 3 | 5.0 | 45.8 | 27.0 |
| yarcs_c2vb_f2 | ff_n40C_3v60 | 108 | 1 | 3.0 | 44.8 | 11.9 |
| yarcs_c2vb_f2 | ss_100C_3v00 | 108 | 1 | 4.0 | 58.6 | 12.7 |
| yarcs_c2vb_f2 | tt_025C_3v30 | 108 | 1 | 3.6 | 63.3 | 12.6 |
| yarcs_c2vb_f2n | ff_n40C_3v60 | 81 | 1 | 4.0 | 32.1 | 10.1 |
| yarcs_c2vb_f2n | ss_100C_3v00 | 81 | 1 | 5.5 | 48.0 | 9.0 |
| yarcs_c2vb_f2n | tt_025C_3v30 | 81 | 1 | 4.6 | 42.0 | 10.3 |
| yarcs_c2vb_f2p | ff_n40C_3v60 | 81 | 1 | 3.6 | 28.4 | 8.6 |
| yarcs_c2vb_f2p | ss_100C_3v00 | 81 | 1 | 4.5 | 33.3 | 8.6 |
| yarcs_c2vb_f2p | tt_025C_3v30 | 81 | 1 | 4.2 | 39.3 | 11.0 |
| yarcs_c2wf_f0 | ff_n40C_3v60 | 38 | 1 | 6.1 | 10.3 | 6.3 |
| yarcs_c2wf_f0 | ss_100C_3v00 | 38 | 1 | 6.1 | 12.1 | 5.6 |
| yarcs_c2wf_f0 | tt_025C_3v30 | 38 | 3 | 6.0 | 25.3 | 19.1 |
| yarcs_c2wf_f2 | ff_n40C_3v60 | 66 | 1 | 3.8 | 27.6 | 9.4 |
| yarcs_c2wf_f2 | ss_100C_3v00 | 66 | 1 | 3.8 | 17.6 | 9.4 |
| yarcs_c2wf_f2 | tt_025C_3v30 | 66 | 1 | 3.8 | 20.2 | 9.9 |
| yarcs_c2wf_f2n | ff_n40C_3v60 | 52 | 1 | 4.6 | 21.6 | 7.5 |
| yarcs_c2wf_f2n | ss_100C_3v00 | 52 | 1 | 4.6 | 17.9 | 7.4 |
| yarcs_c2wf_f2n | tt_025C_3v30 | 52 | 1 | 4.6 | 15.3 | 9.0 |
| yarcs_c2wf_f2p | ff_n40C_3v60 | 52 | 1 | 4.7 | 14.8 | 6.5 |
| yarcs_c2wf_f2p | ss_100C_3v00 | 52 | 1 | 4.6 | 16.6 | 6.2 |
| yarcs_c2wf_f2p | tt_025C_3v30 | 52 | 1 | 4.7 | 16.6 | 6.9 |
| yarcs_inv_x1 | ff_n40C_3v60 | 2 | 1 | 10.5 | 1.0 | 1.0 |
| yarcs_inv_x1 | ss_100C_3v00 | 2 | 1 | 10.5 | 1.4 | 1.0 |
| yarcs_inv_x1 | tt_025C_3v30 | 2 | 3 | 12.5 | 1.6 | 1.3 |

In all 1650 s, and 24 s for the body tie's side run.  Per C-element (every corner, engine and check): yarcs_c2asym_f0 53 s (8 devices), yarcs_c2asym_f2 69 s (16 devices), yarcs_c2asym_f2n 50 s (12 devices), yarcs_c2asym_f2p 52 s (12 devices), yarcs_c2sym_f0 114 s (12 devices), yarcs_c2sym_f2 158 s (24 devices), yarcs_c2sym_f2n 106 s (18 devices), yarcs_c2sym_f2p 100 s (18 devices), yarcs_c2vb_f0 130 s (12 devices), yarcs_c2vb_f2 204 s (24 devices), yarcs_c2vb_f2n 152 s (18 devices), yarcs_c2vb_f2p 129 s (18 devices), yarcs_c2wf_f0 79 s (8 devices), yarcs_c2wf_f2 94 s (14 devices), yarcs_c2wf_f2n 79 s (11 devices), yarcs_c2wf_f2p 68 s (11 devices).

A C-element's hardness costs -1 s + 7.0 s per device (least squares over the 16 C-elements); the 23 C-elements GAPS.md plans add 3845 s CPU to the planned library above, about 32 min more on 2 cores at full use.
<!-- /hardness -->
