# Sign-off cost (`make bench`)

Both methods run as CI runs them (`make all`, then `make test`) side by side on one machine, each on 4 cores of its own: before = `0ca9424`, after = `e84dc45`.  CPU seconds (user + system, every process), attributed as report/bench.py says.  Regenerate with `make bench` (about twice a CI run's wall time).

## Whole run

| | before | after | after / before |
|---|---|---|---|
| CPU, make all + make test (s) | 4675 | 3160 | 0.68 |
| wall on 4 cores (s) | 1420 | 847 | 0.60 |
| the library's own (no cell named) (s) | 743 | 646 | |

## Per step (CPU s; make steps by module, tests by file)

| step | before | after | after / before |
|---|---|---|---|
| hardness.qcrit | – | 1151.2 | new |
| char.characterize | 875.7 | 600.4 | 0.69 |
| tests/test_char_resim.py | 875.2 | 114.8 | 0.13 |
| tests/test_damage_gates.py | 640.2 | 106.2 | 0.17 |
| tests/test_char_leakage.py | 395.5 | 28.9 | 0.07 |
| hardness.qcrit_check | – | 352.1 | new |
| tests/test_char_simcheck.py | 236.2 | 6.9 | 0.03 |
| char.simcheck | 206.1 | 61.0 | 0.30 |
| tests/test_extract_rc.py | 199.6 | 34.5 | 0.17 |
| tests/test_char_tie.py | 153.4 | 15.0 | 0.10 |
| study.c2_check | 141.4 | 24.9 | 0.18 |
| tests/test_drc_signoff.py | 134.4 | 60.8 | 0.45 |
| study.c2_compare | 79.0 | 18.7 | 0.24 |
| flow.drc | 78.2 | 47.6 | 0.61 |
| tests/test_reproducible.py | 74.2 | 8.4 | 0.11 |
| block.ringsim.sim unwired | 70.7 | 42.6 | 0.60 |
| char.keeper | 69.8 | 43.3 | 0.62 |
| tests/test_generators.py | 30.9 | 56.3 | 1.82 |
| block.ringsim.sim spice | 44.7 | 25.9 | 0.58 |
| tests/test_char_errors.py | 42.5 | 5.9 | 0.14 |
| tests/test_keeper_margin.py | 36.4 | 5.1 | 0.14 |
| tests/test_lvs_cells.py | 32.4 | 30.8 | 0.95 |
| block.signoff drc | 27.6 | 27.1 | 0.98 |
| block.ring_powerup | 25.2 | 12.4 | 0.49 |
| tests/test_models.py | – | 22.3 | new |
| tests/test_liberty_regression.py | 20.0 | 6.9 | 0.35 |
| tests/test_block_flow.py | 17.3 | 17.4 | 1.01 |
| tests/test_char_settle.py | – | 17.1 | new |
| block/run_block.py pnr | 13.6 | 15.5 | 1.15 |
| tests/test_ring.py | 15.3 | 12.9 | 0.85 |
| tests/test_drc_gate.py | 13.5 | 14.7 | 1.09 |
| tests/test_joinfork_block.py | 14.4 | 13.3 | 0.92 |
| tests/test_rules_table.py | 7.8 | 14.2 | 1.83 |
| tests/test_extract_failures.py | – | 12.4 | new |
| tests/test_rules_deck.py | 10.3 | 10.0 | 0.97 |
| .venv/bin/pip | 9.8 | 9.8 | 1.00 |
| flow.lvs | 7.4 | 6.9 | 0.93 |
| report.datasheet pages | 6.5 | 6.7 | 1.03 |
| flow.extract | 5.5 | 6.6 | 1.19 |
| generators.build_cells | 5.4 | 5.5 | 1.02 |
| study.qcrit_kit | – | 5.3 | new |
| tests/test_block_failures.py | – | 5.0 | new |
| tests/test_qcrit.py | – | 4.9 | new |
| tests/test_ring_sim.py | 4.9 | 4.8 | 0.98 |
| tests/test_verilog_model.py | 4.8 | 4.7 | 0.97 |
| tests/test_report.py | 4.3 | 4.0 | 0.93 |
| block.signoff lvs | 3.7 | 3.8 | 1.00 |
| tests/test_drain_area.py | – | 3.5 | new |
| block/run_block.py rcx | 2.9 | 3.5 | 1.21 |
| tests/test_xor_kit.py | 3.4 | 3.4 | 1.02 |
| block.ringsim.timing | 3.1 | 3.2 | 1.02 |
| /root/.py | 3.1 | 3.1 | 1.00 |
| mkdir | 2.8 | 2.9 | 1.03 |
| tests/test_keeper_failures.py | – | 2.8 | new |
| flow.xor | 2.8 | 2.7 | 0.97 |
| tests/test_datasheet.py | 2.4 | 2.7 | 1.13 |
| mv | 2.4 | 2.3 | 0.95 |
| tests/test_liberty_sta.py | 2.2 | 2.3 | 1.07 |
| block.ringsim.sim | 2.2 | 2.1 | 0.94 |
| tests/test_lef_view.py | 1.1 | 1.9 | 1.66 |
| hardness.drain_area | – | 1.8 | new |
| report/make_report.py | 1.2 | 1.5 | 1.30 |
| study.kit_pair | 1.3 | 1.4 | 1.04 |
| touch | 1.2 | 1.3 | 1.08 |
| block.ringsim.sim extract | 1.2 | 1.3 | 1.07 |
| block/run_block.py logic | 1.2 | 1.1 | 0.97 |
| tests/test_char_make.py | 1.0 | 1.2 | 1.13 |
| char.merge | 1.0 | 1.1 | 1.13 |
| block.signoff merge | 0.9 | 1.0 | 1.14 |

## Per cell (CPU s over every step and test; devices of the extracted netlist)

| cell | devices | before | after | after per device |
|---|---|---|---|---|
| yarcs_tap | – | 6 | 1 | – |
| yarcs_fill_1 | – | 7 | 1 | – |
| yarcs_fill_2 | – | 7 | 1 | – |
| yarcs_c2sym_f0 | 12 | 583 | 626 | 52.1 |
| yarcs_c2wf_f0 | 8 | 557 | 459 | 57.4 |
| yarcs_c2vb_f0 | 12 | 611 | 839 | 69.9 |
| yarcs_c2asym_f0 | 8 | 425 | 297 | 37.2 |
| yarcs_inv_x1 | 2 | 189 | 38 | 19.2 |
| yarcs_inv_x2 | 4 | 200 | 31 | 7.8 |
| yarcs_inv_x4 | 8 | 235 | 44 | 5.5 |
| yarcs_buf_x1 | 4 | 207 | 33 | 8.3 |
| yarcs_buf_x2 | 6 | 211 | 37 | 6.2 |
| yarcs_buf_x4 | 10 | 243 | 49 | 4.9 |
| yarcs_tiehi | 2 | 236 | 24 | 12.2 |
| yarcs_tielo | 2 | 215 | 33 | 16.4 |

## Per cell and corner (CPU s)

| cell | ff_n40C_3v60 before / after | ss_100C_3v00 before / after | tt_025C_3v30 before / after |
|---|---|---|---|
| yarcs_c2sym_f0 | 245 / 155 | 86 / 160 | 121 / 279 |
| yarcs_c2wf_f0 | 176 / 99 | 65 / 112 | 95 / 177 |
| yarcs_c2vb_f0 | 260 / 197 | 86 / 223 | 120 / 385 |
| yarcs_c2asym_f0 | 161 / 75 | 58 / 82 | 94 / 117 |
| yarcs_inv_x1 | 72 / 8 | 23 / 9 | 53 / 9 |
| yarcs_inv_x2 | 67 / 6 | 24 / 7 | 56 / 6 |
| yarcs_inv_x4 | 80 / 10 | 31 / 11 | 65 / 9 |
| yarcs_buf_x1 | 68 / 6 | 24 / 7 | 60 / 6 |
| yarcs_buf_x2 | 72 / 7 | 27 / 9 | 59 / 7 |
| yarcs_buf_x4 | 87 / 11 | 35 / 13 | 66 / 10 |
| yarcs_tiehi | 60 / 4 | 42 / 3 | 72 / 3 |
| yarcs_tielo | 64 / 13 | 39 / 4 | 76 / 4 |

## Marginal cost of one more cell over the whole CI (three corners)

| | before | after | after / before | target |
|---|---|---|---|---|
| a C-element (mean of 4) (s) | 544 | 555 | 1.02 | |
| a C-element per device (s) | 54.4 | 55.5 | 1.02 | <= 0.2 |
| a combinational cell (mean of 6) (s) | 214 | 39 | 0.18 | |

C-element cost after = -330 s + 88.5 s per device (least squares over the 4 C-elements).

## The planned library (GAPS.md)

35 more cells (10 logic cells now, 45 planned): +54673 s CPU for the cells (C-elements by the fit above, combinational ones at the mean), +916 s for the steps that grow with the cell count (spec.yaml bench.scaling), 58748 s CPU in all.

Projected CI wall on 2 cores: 1506 min (the last fresh-clone CI on 2 cores, 4859 s, scaled by the CPU after / the CPU planned); limit 60 min (spec.yaml bench.ci_minutes_max).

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

- 2 cores (taskset): 4859 s; 8 cores: None s (report/measured.yaml, 2026-12-18).

<!-- hardness: report/bench.py hardness -->
## The hardness engine (`make qcrit qcrit-check qcrit-body qcrit-kit`)

CPU seconds of the ngspice runs each result records (hardness/qcrit.py, hardness/qcrit_check.py): the engine (its operating points and its one strike session per cell and corner: every vector, every pulse of the corner) and the independent check.  Regenerate with `.venv/bin/python -m report.bench hardness`.

| cell | corner | vectors | pulses | transients a vector and pulse | engine (s) | check (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hvl__inv_1 | ff_n40C_3v60 | 2 | 1 | 10.5 | 1.5 | 0.0 |
| sky130_fd_sc_hvl__inv_1 | ss_100C_3v00 | 2 | 1 | 9.5 | 1.2 | 0.0 |
| sky130_fd_sc_hvl__inv_1 | tt_025C_3v30 | 2 | 3 | 12.5 | 2.1 | 0.0 |
| yarcs_c2asym_f0 | ff_n40C_3v60 | 24 | 1 | 5.9 | 6.9 | 4.6 |
| yarcs_c2asym_f0 | ss_100C_3v00 | 24 | 1 | 6.4 | 6.8 | 4.6 |
| yarcs_c2asym_f0 | tt_025C_3v30 | 24 | 3 | 6.5 | 12.6 | 10.3 |
| yarcs_c2asym_f2 | ff_n40C_3v60 | 48 | 1 | 3.5 | 16.1 | 9.3 |
| yarcs_c2asym_f2 | ss_100C_3v00 | 48 | 1 | 3.6 | 20.5 | 8.2 |
| yarcs_c2asym_f2 | tt_025C_3v30 | 48 | 1 | 3.5 | 13.7 | 7.1 |
| yarcs_c2asym_f2n | ff_n40C_3v60 | 38 | 1 | 4.2 | 8.8 | 4.7 |
| yarcs_c2asym_f2n | ss_100C_3v00 | 38 | 1 | 4.4 | 13.7 | 5.9 |
| yarcs_c2asym_f2n | tt_025C_3v30 | 38 | 1 | 4.4 | 9.3 | 7.6 |
| yarcs_c2asym_f2p | ff_n40C_3v60 | 34 | 1 | 4.5 | 8.9 | 5.7 |
| yarcs_c2asym_f2p | ss_100C_3v00 | 34 | 1 | 4.8 | 10.3 | 7.2 |
| yarcs_c2asym_f2p | tt_025C_3v30 | 34 | 1 | 4.6 | 9.0 | 4.8 |
| yarcs_c2sym_f0 | ff_n40C_3v60 | 38 | 1 | 5.5 | 15.0 | 6.1 |
| yarcs_c2sym_f0 | ss_100C_3v00 | 38 | 1 | 5.5 | 14.9 | 6.3 |
| yarcs_c2sym_f0 | tt_025C_3v30 | 38 | 3 | 5.6 | 25.5 | 18.7 |
| yarcs_c2sym_f2 | ff_n40C_3v60 | 76 | 1 | 3.2 | 33.2 | 12.8 |
| yarcs_c2sym_f2 | ss_100C_3v00 | 76 | 1 | 3.3 | 41.9 | 12.0 |
| yarcs_c2sym_f2 | tt_025C_3v30 | 76 | 1 | 3.3 | 30.1 | 13.1 |
| yarcs_c2sym_f2n | ff_n40C_3v60 | 57 | 1 | 3.9 | 21.1 | 9.6 |
| yarcs_c2sym_f2n | ss_100C_3v00 | 57 | 1 | 4.0 | 25.7 | 10.3 |
| yarcs_c2sym_f2n | tt_025C_3v30 | 57 | 1 | 4.0 | 20.3 | 9.6 |
| yarcs_c2sym_f2p | ff_n40C_3v60 | 57 | 1 | 4.0 | 24.3 | 9.9 |
| yarcs_c2sym_f2p | ss_100C_3v00 | 57 | 1 | 4.2 | 27.5 | 9.3 |
| yarcs_c2sym_f2p | tt_025C_3v30 | 57 | 1 | 4.2 | 20.9 | 9.5 |
| yarcs_c2vb_f0 | ff_n40C_3v60 | 54 | 1 | 5.3 | 20.2 | 6.0 |
| yarcs_c2vb_f0 | ss_100C_3v00 | 54 | 1 | 6.4 | 28.4 | 6.2 |
| yarcs_c2vb_f0 | tt_025C_3v30 | 54 | 3 | 5.0 | 32.3 | 25.0 |
| yarcs_c2vb_f2 | ff_n40C_3v60 | 108 | 1 | 3.0 | 41.6 | 15.2 |
| yarcs_c2vb_f2 | ss_100C_3v00 | 108 | 1 | 4.0 | 62.8 | 13.6 |
| yarcs_c2vb_f2 | tt_025C_3v30 | 108 | 1 | 3.6 | 46.1 | 11.6 |
| yarcs_c2vb_f2n | ff_n40C_3v60 | 81 | 1 | 4.0 | 28.2 | 9.5 |
| yarcs_c2vb_f2n | ss_100C_3v00 | 81 | 1 | 5.5 | 48.5 | 9.8 |
| yarcs_c2vb_f2n | tt_025C_3v30 | 81 | 1 | 4.6 | 30.5 | 9.5 |
| yarcs_c2vb_f2p | ff_n40C_3v60 | 81 | 1 | 3.6 | 24.9 | 8.8 |
| yarcs_c2vb_f2p | ss_100C_3v00 | 81 | 1 | 4.5 | 40.8 | 10.5 |
| yarcs_c2vb_f2p | tt_025C_3v30 | 81 | 1 | 4.2 | 29.2 | 8.9 |
| yarcs_c2wf_f0 | ff_n40C_3v60 | 38 | 1 | 6.1 | 16.6 | 5.5 |
| yarcs_c2wf_f0 | ss_100C_3v00 | 38 | 1 | 6.1 | 13.9 | 7.1 |
| yarcs_c2wf_f0 | tt_025C_3v30 | 38 | 3 | 6.0 | 20.2 | 14.6 |
| yarcs_c2wf_f2 | ff_n40C_3v60 | 66 | 1 | 3.8 | 24.3 | 8.5 |
| yarcs_c2wf_f2 | ss_100C_3v00 | 66 | 1 | 3.8 | 20.6 | 7.2 |
| yarcs_c2wf_f2 | tt_025C_3v30 | 66 | 1 | 3.8 | 17.9 | 8.6 |
| yarcs_c2wf_f2n | ff_n40C_3v60 | 52 | 1 | 4.6 | 14.8 | 7.5 |
| yarcs_c2wf_f2n | ss_100C_3v00 | 52 | 1 | 4.6 | 18.0 | 5.9 |
| yarcs_c2wf_f2n | tt_025C_3v30 | 52 | 1 | 4.6 | 13.3 | 6.0 |
| yarcs_c2wf_f2p | ff_n40C_3v60 | 52 | 1 | 4.7 | 16.5 | 6.1 |
| yarcs_c2wf_f2p | ss_100C_3v00 | 52 | 1 | 4.6 | 21.3 | 6.4 |
| yarcs_c2wf_f2p | tt_025C_3v30 | 52 | 1 | 4.7 | 13.4 | 6.4 |
| yarcs_inv_x1 | ff_n40C_3v60 | 2 | 1 | 10.5 | 1.1 | 1.0 |
| yarcs_inv_x1 | ss_100C_3v00 | 2 | 1 | 10.5 | 1.5 | 1.0 |
| yarcs_inv_x1 | tt_025C_3v30 | 2 | 3 | 12.5 | 1.4 | 1.0 |

In all 1525 s, and 19 s for the body tie's side run.  Per C-element (every corner, engine and check): yarcs_c2asym_f0 46 s (8 devices), yarcs_c2asym_f2 75 s (16 devices), yarcs_c2asym_f2n 50 s (12 devices), yarcs_c2asym_f2p 46 s (12 devices), yarcs_c2sym_f0 87 s (12 devices), yarcs_c2sym_f2 143 s (24 devices), yarcs_c2sym_f2n 97 s (18 devices), yarcs_c2sym_f2p 101 s (18 devices), yarcs_c2vb_f0 118 s (12 devices), yarcs_c2vb_f2 191 s (24 devices), yarcs_c2vb_f2n 136 s (18 devices), yarcs_c2vb_f2p 123 s (18 devices), yarcs_c2wf_f0 78 s (8 devices), yarcs_c2wf_f2 87 s (14 devices), yarcs_c2wf_f2n 66 s (11 devices), yarcs_c2wf_f2p 70 s (11 devices).

A C-element's hardness costs -4 s + 6.7 s per device (least squares over the 16 C-elements); the 23 C-elements GAPS.md plans add 3594 s CPU to the planned library above, about 30 min more on 2 cores at full use.
<!-- /hardness -->
