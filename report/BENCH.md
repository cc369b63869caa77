# Sign-off cost (`make bench`)

Both methods run as CI runs them (`make all`, then `make test`) side by side on one machine, each on 4 cores of its own: before = `0ca9424`, after = `000c548`.  CPU seconds (user + system, every process), attributed as report/bench.py says.  Regenerate with `make bench` (about twice a CI run's wall time).

## Whole run

| | before | after | after / before |
|---|---|---|---|
| CPU, make all + make test (s) | 8394 | 2789 | 0.33 |
| wall on 4 cores (s) | 2589 | 816 | 0.32 |
| the library's own (no cell named) (s) | 1281 | 917 | |

## Per step (CPU s; make steps by module, tests by file)

| step | before | after | after / before |
|---|---|---|---|
| tests/test_char_resim.py | 1589.4 | 38.1 | 0.02 |
| char.characterize | 1513.2 | 1051.2 | 0.69 |
| tests/test_damage_gates.py | 1088.1 | 182.1 | 0.17 |
| tests/test_char_leakage.py | 813.0 | 208.0 | 0.26 |
| tests/test_char_simcheck.py | 398.7 | 11.7 | 0.03 |
| tests/test_extract_rc.py | 398.0 | 55.0 | 0.14 |
| char.simcheck | 393.5 | 104.3 | 0.27 |
| study.c2_check | 266.5 | 46.2 | 0.17 |
| tests/test_char_tie.py | 265.5 | 26.2 | 0.10 |
| tests/test_drc_signoff.py | 242.3 | 111.6 | 0.46 |
| study.c2_compare | 136.7 | 31.5 | 0.23 |
| flow.drc | 133.3 | 99.0 | 0.74 |
| char.keeper | 127.5 | 76.8 | 0.60 |
| block.ringsim.sim unwired | 123.8 | 72.1 | 0.58 |
| tests/test_reproducible.py | 117.0 | 11.3 | 0.10 |
| block.ringsim.sim spice | 79.9 | 47.1 | 0.59 |
| tests/test_char_errors.py | 77.2 | 10.4 | 0.14 |
| tests/test_lvs_cells.py | 64.1 | 56.9 | 0.89 |
| tests/test_keeper_margin.py | 58.6 | 7.2 | 0.12 |
| tests/test_generators.py | 53.3 | 45.9 | 0.86 |
| block.signoff drc | 52.9 | 51.2 | 0.97 |
| block.ring_powerup | 43.0 | 18.6 | 0.43 |
| tests/test_models.py | – | 39.5 | new |
| tests/test_block_flow.py | 29.5 | 37.5 | 1.27 |
| tests/test_liberty_regression.py | 31.1 | 11.0 | 0.35 |
| tests/test_char_settle.py | – | 30.5 | new |
| tests/test_drc_gate.py | 22.8 | 30.3 | 1.32 |
| tests/test_ring.py | 23.4 | 26.7 | 1.14 |
| tests/test_rules_table.py | 26.5 | 26.3 | 0.99 |
| block/run_block.py pnr | 25.6 | 25.3 | 0.99 |
| tests/test_joinfork_block.py | 25.0 | 22.9 | 0.92 |
| .venv/bin/pip | 17.6 | 18.0 | 1.02 |
| tests/test_rules_deck.py | 17.5 | 16.7 | 0.96 |
| flow.lvs | 13.0 | 13.6 | 1.05 |
| report.datasheet pages | 11.7 | 11.6 | 0.99 |
| flow.extract | 10.4 | 10.4 | 1.00 |
| generators.build_cells | 8.8 | 9.5 | 1.08 |
| tests/test_verilog_model.py | 6.9 | 8.0 | 1.15 |
| tests/test_ring_sim.py | 6.9 | 8.0 | 1.16 |
| tests/test_xor_kit.py | 7.4 | 4.9 | 0.66 |
| tests/test_report.py | 6.5 | 5.2 | 0.80 |
| block.signoff lvs | 6.2 | 5.7 | 0.91 |
| flow.xor | 4.3 | 6.0 | 1.37 |
| /root/.py | 5.7 | 5.6 | 0.99 |
| block.ringsim.timing | 5.6 | 5.1 | 0.93 |
| block/run_block.py rcx | 4.8 | 5.5 | 1.13 |
| mkdir | 4.5 | 4.5 | 0.99 |
| tests/test_datasheet.py | 4.0 | 3.8 | 0.94 |
| mv | 4.0 | 4.0 | 1.00 |
| tests/test_liberty_sta.py | 2.9 | 3.4 | 1.18 |
| block.ringsim.sim | 2.8 | 2.8 | 0.99 |
| tests/test_lef_view.py | 2.1 | 2.5 | 1.16 |
| block.ringsim.sim extract | 2.1 | 2.1 | 1.04 |
| study.kit_pair | 2.1 | 2.1 | 0.97 |
| block/run_block.py logic | 2.1 | 1.9 | 0.92 |
| touch | 2.0 | 2.0 | 1.02 |
| report/make_report.py | 1.9 | 2.0 | 1.07 |
| char.merge | 1.6 | 1.7 | 1.07 |
| block.signoff merge | 1.5 | 1.6 | 1.08 |
| tests/test_char_make.py | 1.4 | 1.6 | 1.12 |
| report.datasheet data | 1.2 | 1.3 | 1.05 |

## Per cell (CPU s over every step and test; devices of the extracted netlist)

| cell | devices | before | after | after per device |
|---|---|---|---|---|
| yarcs_tap | – | 10 | 1 | – |
| yarcs_fill_1 | – | 11 | 2 | – |
| yarcs_fill_2 | – | 11 | 2 | – |
| yarcs_c2sym_f0 | 12 | 971 | 393 | 32.7 |
| yarcs_c2wf_f0 | 8 | 948 | 345 | 43.2 |
| yarcs_c2vb_f0 | 12 | 1115 | 408 | 34.0 |
| yarcs_c2asym_f0 | 8 | 777 | 257 | 32.1 |
| yarcs_inv_x1 | 2 | 386 | 48 | 23.8 |
| yarcs_inv_x2 | 4 | 380 | 54 | 13.6 |
| yarcs_inv_x4 | 8 | 441 | 72 | 9.0 |
| yarcs_buf_x1 | 4 | 391 | 54 | 13.5 |
| yarcs_buf_x2 | 6 | 397 | 61 | 10.2 |
| yarcs_buf_x4 | 10 | 445 | 82 | 8.2 |
| yarcs_tiehi | 2 | 423 | 38 | 18.9 |
| yarcs_tielo | 2 | 406 | 55 | 27.3 |

## Per cell and corner (CPU s)

| cell | ff_n40C_3v60 before / after | ss_100C_3v00 before / after | tt_025C_3v30 before / after |
|---|---|---|---|
| yarcs_c2sym_f0 | 386 / 98 | 147 / 97 | 205 / 148 |
| yarcs_c2wf_f0 | 311 / 68 | 98 / 69 | 160 / 92 |
| yarcs_c2vb_f0 | 499 / 101 | 151 / 90 | 208 / 162 |
| yarcs_c2asym_f0 | 303 / 69 | 105 / 64 | 170 / 87 |
| yarcs_inv_x1 | 154 / 8 | 44 / 8 | 112 / 12 |
| yarcs_inv_x2 | 132 / 10 | 46 / 10 | 115 / 15 |
| yarcs_inv_x4 | 156 / 15 | 57 / 12 | 127 / 21 |
| yarcs_buf_x1 | 130 / 9 | 50 / 9 | 113 / 14 |
| yarcs_buf_x2 | 132 / 12 | 54 / 10 | 118 / 18 |
| yarcs_buf_x4 | 140 / 17 | 68 / 17 | 134 / 25 |
| yarcs_tiehi | 95 / 5 | 73 / 5 | 139 / 7 |
| yarcs_tielo | 114 / 20 | 77 / 7 | 147 / 10 |

## Marginal cost of one more cell over the whole CI (three corners)

| | before | after | after / before | target |
|---|---|---|---|---|
| a C-element (mean of 4) (s) | 953 | 351 | 0.37 | |
| a C-element per device (s) | 95.3 | 35.1 | 0.37 | <= 0.2 |
| a combinational cell (mean of 6) (s) | 407 | 62 | 0.15 | |

C-element cost after = 103 s + 24.8 s per device (least squares over the 4 C-elements).

## The planned library (GAPS.md)

35 more cells (10 logic cells now, 45 planned): +22141 s CPU for the cells (C-elements by the fit above, combinational ones at the mean), +1906 s for the steps that grow with the cell count (spec.yaml bench.scaling), 26836 s CPU in all.

Projected CI wall on 2 cores: 176 min (the last fresh-clone CI on 2 cores, 1099 s, scaled by the CPU after / the CPU planned); limit 60 min (spec.yaml bench.ci_minutes_max).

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

<!-- hardness: report/bench.py hardness -->
## The hardness engine (`make qcrit qcrit-check qcrit-body qcrit-kit`)

CPU seconds of the ngspice runs each result records (char/qcrit.py, char/qcrit_check.py): the engine (its operating points and its one strike session per cell and corner: every vector, every pulse of the corner) and the independent check.  Regenerate with `.venv/bin/python -m report.bench hardness`.

| cell | corner | vectors | pulses | engine (s) | check (s) |
|---|---|---|---|---|---|
| sky130_fd_sc_hvl__inv_1 | ff_n40C_3v60 | 2 | 1 | 1.6 | 0.0 |
| sky130_fd_sc_hvl__inv_1 | ss_100C_3v00 | 2 | 1 | 1.6 | 0.0 |
| sky130_fd_sc_hvl__inv_1 | tt_025C_3v30 | 2 | 3 | 2.6 | 0.0 |
| yarcs_c2asym_f0 | ff_n40C_3v60 | 24 | 1 | 33.2 | 13.1 |
| yarcs_c2asym_f0 | ss_100C_3v00 | 24 | 1 | 26.3 | 17.6 |
| yarcs_c2asym_f0 | tt_025C_3v30 | 24 | 3 | 68.5 | 37.5 |
| yarcs_c2sym_f0 | ff_n40C_3v60 | 38 | 1 | 98.3 | 30.2 |
| yarcs_c2sym_f0 | ss_100C_3v00 | 38 | 1 | 78.4 | 40.8 |
| yarcs_c2sym_f0 | tt_025C_3v30 | 38 | 3 | 206.0 | 98.1 |
| yarcs_c2vb_f0 | ff_n40C_3v60 | 54 | 1 | 186.3 | 28.1 |
| yarcs_c2vb_f0 | ss_100C_3v00 | 54 | 1 | 140.7 | 47.9 |
| yarcs_c2vb_f0 | tt_025C_3v30 | 54 | 3 | 392.8 | 87.2 |
| yarcs_c2wf_f0 | ff_n40C_3v60 | 38 | 1 | 56.0 | 24.6 |
| yarcs_c2wf_f0 | ss_100C_3v00 | 38 | 1 | 56.5 | 22.8 |
| yarcs_c2wf_f0 | tt_025C_3v30 | 38 | 3 | 116.4 | 52.6 |
| yarcs_inv_x1 | ff_n40C_3v60 | 2 | 1 | 1.5 | 2.1 |
| yarcs_inv_x1 | ss_100C_3v00 | 2 | 1 | 1.3 | 1.7 |
| yarcs_inv_x1 | tt_025C_3v30 | 2 | 3 | 3.3 | 1.3 |

In all 1977 s, and 114 s for the body tie's side run.  Per C-element (every corner, engine and check): yarcs_c2asym_f0 196 s (8 devices), yarcs_c2sym_f0 552 s (12 devices), yarcs_c2vb_f0 883 s (12 devices), yarcs_c2wf_f0 329 s (8 devices).

A C-element's hardness costs -647 s + 113.7 s per device (least squares over the 4 C-elements); the 35 C-elements GAPS.md plans add 62389 s CPU to the planned library above, about 520 min more on 2 cores at full use.
<!-- /hardness -->
