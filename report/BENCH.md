# Sign-off cost (`make bench`)

Both methods run as CI runs them (`make all`, then `make test`) side by side on one machine, each on 4 cores of its own: before = `0ca9424`, after = the committed HEAD.  CPU seconds (user + system, every process), attributed as report/bench.py says.  Regenerate with `make bench` (about twice a CI run's wall time).

## Whole run

| | before | after | after / before |
|---|---|---|---|
| CPU, make all + make test (s) | 6427 | 2114 | 0.33 |
| wall on 4 cores (s) | 1931 | 598 | 0.31 |
| the library's own (no cell named) (s) | 1039 | 669 | |

## Per step (CPU s; make steps by module, tests by file)

| step | before | after | after / before |
|---|---|---|---|
| tests/test_char_resim.py | 1251.8 | 25.9 | 0.02 |
| char.characterize | 1136.4 | 772.1 | 0.68 |
| tests/test_damage_gates.py | 893.0 | 222.5 | 0.25 |
| tests/test_char_leakage.py | 545.8 | 139.5 | 0.26 |
| tests/test_char_simcheck.py | 320.1 | 7.6 | 0.02 |
| tests/test_extract_rc.py | 308.3 | 38.2 | 0.12 |
| char.simcheck | 252.6 | 80.6 | 0.32 |
| study.c2_check | 202.7 | 42.0 | 0.21 |
| tests/test_char_tie.py | 198.3 | 17.3 | 0.09 |
| tests/test_drc_signoff.py | 176.1 | 69.2 | 0.39 |
| tests/test_reproducible.py | 117.8 | 9.8 | 0.08 |
| flow.drc | 109.5 | 75.3 | 0.69 |
| study.c2_compare | 105.4 | 23.8 | 0.23 |
| block.ringsim.sim unwired | 100.6 | 61.9 | 0.62 |
| char.keeper | 81.5 | 54.8 | 0.67 |
| tests/test_char_errors.py | 57.6 | 7.4 | 0.13 |
| block.ringsim.sim spice | 55.0 | 31.9 | 0.58 |
| tests/test_keeper_margin.py | 51.5 | 7.7 | 0.15 |
| tests/test_lvs_cells.py | 50.8 | 39.1 | 0.77 |
| tests/test_generators.py | 41.1 | 34.2 | 0.83 |
| block.signoff drc | 33.6 | 36.0 | 1.07 |
| tests/test_models.py | – | 34.2 | new |
| block.ring_powerup | 31.3 | 17.6 | 0.56 |
| tests/test_liberty_regression.py | 26.6 | 7.0 | 0.26 |
| tests/test_ring.py | 24.8 | 15.7 | 0.63 |
| tests/test_block_flow.py | 22.9 | 23.3 | 1.02 |
| tests/test_joinfork_block.py | 22.7 | 19.5 | 0.86 |
| tests/test_rules_table.py | 22.3 | 18.8 | 0.84 |
| block/run_block.py pnr | 18.4 | 19.5 | 1.06 |
| tests/test_drc_gate.py | 17.7 | 18.4 | 1.04 |
| .venv/bin/pip | 15.4 | 16.7 | 1.08 |
| tests/test_rules_deck.py | 16.2 | 12.6 | 0.77 |
| flow.lvs | 11.5 | 11.2 | 0.97 |
| flow.extract | 8.5 | 9.2 | 1.09 |
| report.datasheet pages | 7.1 | 7.3 | 1.03 |
| generators.build_cells | 7.2 | 7.3 | 1.02 |
| tests/test_verilog_model.py | 7.2 | 5.1 | 0.71 |
| tests/test_xor_kit.py | 6.7 | 5.9 | 0.88 |
| tests/test_ring_sim.py | 6.7 | 5.6 | 0.84 |
| tests/test_report.py | 6.2 | 4.2 | 0.68 |
| /root/.py | 5.9 | 4.8 | 0.82 |
| flow.xor | 5.4 | 5.5 | 1.03 |
| block/run_block.py rcx | 4.2 | 4.8 | 1.13 |
| block.signoff lvs | 4.6 | 4.1 | 0.88 |
| mkdir | 3.5 | 3.8 | 1.07 |
| block.ringsim.timing | 3.6 | 3.6 | 1.00 |
| tests/test_datasheet.py | 3.5 | 3.6 | 1.00 |
| mv | 2.9 | 3.1 | 1.10 |
| block.ringsim.sim | 2.6 | 2.3 | 0.88 |
| tests/test_liberty_sta.py | 2.6 | 2.4 | 0.93 |
| study.kit_pair | 1.9 | 2.0 | 1.02 |
| block/run_block.py logic | 1.3 | 1.9 | 1.41 |
| report/make_report.py | 1.9 | 1.3 | 0.69 |
| tests/test_lef_view.py | 1.5 | 1.7 | 1.13 |
| block.signoff merge | 1.4 | 1.6 | 1.20 |
| block.ringsim.sim extract | 1.4 | 1.6 | 1.18 |
| touch | 1.6 | 1.6 | 1.00 |
| tests/test_char_make.py | 1.4 | 1.1 | 0.77 |
| char.merge | 1.2 | 1.2 | 0.98 |
| report.datasheet data | 1.1 | 0.9 | 0.84 |

## Per cell (CPU s over every step and test; devices of the extracted netlist)

| cell | devices | before | after | after per device |
|---|---|---|---|---|
| yarcs_tap | – | 9 | 8 | – |
| yarcs_fill_1 | – | 8 | 7 | – |
| yarcs_fill_2 | – | 8 | 9 | – |
| yarcs_c2sym_f0 | 12 | 760 | 291 | 24.3 |
| yarcs_c2wf_f0 | 8 | 694 | 258 | 32.3 |
| yarcs_c2vb_f0 | 12 | 823 | 292 | 24.4 |
| yarcs_c2asym_f0 | 8 | 596 | 196 | 24.5 |
| yarcs_inv_x1 | 2 | 266 | 39 | 19.6 |
| yarcs_inv_x2 | 4 | 281 | 48 | 12.1 |
| yarcs_inv_x4 | 8 | 322 | 57 | 7.2 |
| yarcs_buf_x1 | 4 | 303 | 47 | 11.8 |
| yarcs_buf_x2 | 6 | 317 | 49 | 8.2 |
| yarcs_buf_x4 | 10 | 356 | 63 | 6.3 |
| yarcs_tiehi | 2 | 338 | 34 | 16.9 |
| yarcs_tielo | 2 | 307 | 45 | 22.5 |

## Per cell and corner (CPU s)

| cell | ff_n40C_3v60 before / after | ss_100C_3v00 before / after | tt_025C_3v30 before / after |
|---|---|---|---|
| yarcs_c2sym_f0 | 299 / 72 | 112 / 77 | 162 / 100 |
| yarcs_c2wf_f0 | 213 / 53 | 80 / 47 | 116 / 67 |
| yarcs_c2vb_f0 | 349 / 72 | 116 / 69 | 149 / 105 |
| yarcs_c2asym_f0 | 236 / 54 | 77 / 50 | 130 / 60 |
| yarcs_inv_x1 | 106 / 6 | 31 / 6 | 73 / 8 |
| yarcs_inv_x2 | 97 / 7 | 36 / 9 | 80 / 12 |
| yarcs_inv_x4 | 116 / 11 | 42 / 12 | 85 / 14 |
| yarcs_buf_x1 | 104 / 8 | 36 / 8 | 86 / 10 |
| yarcs_buf_x2 | 114 / 9 | 35 / 9 | 86 / 12 |
| yarcs_buf_x4 | 129 / 11 | 48 / 13 | 92 / 16 |
| yarcs_tiehi | 85 / 4 | 56 / 4 | 97 / 5 |
| yarcs_tielo | 91 / 13 | 57 / 4 | 107 / 7 |

## Marginal cost of one more cell over the whole CI (three corners)

| | before | after | after / before | target |
|---|---|---|---|---|
| a C-element (mean of 4) (s) | 718 | 260 | 0.36 | |
| a C-element per device (s) | 71.8 | 26.0 | 0.36 | <= 0.2 |
| a combinational cell (mean of 6) (s) | 308 | 51 | 0.17 | |

C-element cost after = 98 s + 16.2 s per device (least squares over the 4 C-elements).

## The planned library (GAPS.md)

35 more cells (10 logic cells now, 45 planned): +15513 s CPU for the cells (C-elements by the fit above, combinational ones at the mean), +1450 s for the steps that grow with the cell count (spec.yaml bench.scaling), 19077 s CPU in all.

Projected CI wall on 2 cores: 165 min (the last fresh-clone CI on 2 cores, 1099 s, scaled by the CPU after / the CPU planned); limit 60 min (spec.yaml bench.ci_minutes_max).

## The new characterisation against the committed Liberty (made by the method before)

Largest relative difference per entry type and corner (its absolute size, its cell); the regression gate allows 1 % or 0.5 ps (spec.yaml tolerances.liberty_regression).

| entry | ff_n40C_3v60 | ss_100C_3v00 | tt_025C_3v30 |
|---|---|---|---|
| area | 0.000 % (0, yarcs_tap) | 0.000 % (0, yarcs_tap) | 0.000 % (0, yarcs_tap) |
| capacitance | 0.019 % (8.9e-07, yarcs_buf_x2) | 0.035 % (1.6e-06, yarcs_buf_x1) | 0.069 % (3e-06, yarcs_c2asym_f0) |
| cell_fall | 0.000 % (0, yarcs_c2sym_f0) | 0.032 % (0.00027, yarcs_buf_x1) | 0.001 % (6e-06, yarcs_buf_x1) |
| cell_leakage_power | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| cell_rise | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| fall_capacitance | 0.034 % (6.7e-06, yarcs_inv_x4) | 0.060 % (2.4e-06, yarcs_c2asym_f0) | 0.058 % (2.4e-06, yarcs_c2asym_f0) |
| fall_power | 0.110 % (0.00017, yarcs_buf_x2) | 0.114 % (8.2e-05, yarcs_buf_x1) | 0.110 % (1.7e-07, yarcs_inv_x2) |
| fall_transition | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (1e-06, yarcs_buf_x1) | 0.000 % (1e-06, yarcs_buf_x1) |
| function | 0.000 % (0, yarcs_tiehi) | 0.000 % (0, yarcs_tiehi) | 0.000 % (0, yarcs_tiehi) |
| leakage_power | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| max_capacitance | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| max_transition | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |
| rise_capacitance | 0.001 % (1e-07, yarcs_inv_x4) | 0.024 % (1e-06, yarcs_c2asym_f0) | 0.069 % (3e-06, yarcs_c2asym_f0) |
| rise_power | 0.141 % (0.00028, yarcs_inv_x4) | 0.053 % (3.6e-05, yarcs_inv_x2) | 0.056 % (4.6e-05, yarcs_inv_x2) |
| rise_transition | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) | 0.000 % (0, yarcs_c2sym_f0) |

## The last fresh-clone CI (`HOME=$(mktemp -d) CI=true bash .ci/run`)

- 2 cores (taskset): 1099 s; 8 cores: 421 s (report/measured.yaml, 2026-12-17).
