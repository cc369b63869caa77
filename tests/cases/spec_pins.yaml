# The sign-off numbers of spec.yaml and block/blocks.yaml that a limit of the specification
# fixes, pinned (tests/test_spec_pins.py): a copy of either file with any one of them moved
# fails naming its key.  A pin changes only with its source.
#
# An entry:
#   key:     dotted path in the file
#   value:   the pinned value
#   loosen:  the direction that loosens the gate: up, down (a number), drop (a list: an
#            element left out; adding one tightens), any (no looser side: either way, or
#            another value for a string)
#   step:    one step of a number (the planted copies move it by this much)
#   other:   a string's planted value; extra: an element a tightened list copy adds
#   source:  where the number comes from: the mission (quoted), the kit, or
#            spec.yaml's own comment (the project's measured or derived choice)
#   kit:     optional: the kit's own statement of it, read at run time
#            {corner: C, attr: voltage|temperature}  timing/sky130_fd_sc_hvl__C.lib(.json)
#            {common: ATTR}                          timing/sky130_fd_sc_hvl__common.lib.json
#            {site: S, attr: width|height}           tech/sky130_fd_sc_hvl.tlef SITE S SIZE
#            {tracks: LAYER, attr: offset|pitch}     $PDK_ROOT sky130_fd_sc_hvl/tracks.info (Y)
#            {tracks: LAYER, attr: count, site: S}   the site height over the layer's pitch
#            {pdk_file: RC}                          the value is a file under $PDK_ROOT, the
#                                                    kit's rules of that RC (name *.RC.*)
spec.yaml:
  # ---- the corners and their corner-RC pairs
  - {key: corners.tt_025C_3v30.models, value: tt, loosen: any, other: ff,
     source: "the mission: the corners and their corner-RC pairs; the kit's Liberty corner tt_025C_3v30"}
  - {key: corners.tt_025C_3v30.temp_c, value: 25, loosen: any, step: 1,
     source: "the kit's Liberty corner tt_025C_3v30 (operating_conditions temperature)",
     kit: {corner: tt_025C_3v30, attr: temperature}}
  - {key: corners.tt_025C_3v30.vdd, value: 3.30, loosen: any, step: 0.01,
     source: "the mission: 'Devices ... 3.3 V'; the kit's Liberty corner tt_025C_3v30 (voltage)",
     kit: {corner: tt_025C_3v30, attr: voltage}}
  - {key: corners.tt_025C_3v30.rc, value: nom, loosen: any, other: min,
     source: "the mission: the corner-RC pairs (typical corner, nominal RC)"}
  - {key: corners.tt_025C_3v30.rc_rules, value: sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre,
     loosen: any, other: sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre,
     source: "the mission: the corner-RC pairs; the kit's OpenRCX rules of the nominal RC",
     kit: {pdk_file: nom}}
  - {key: corners.ss_100C_3v00.models, value: ss, loosen: any, other: tt,
     source: "the mission: the corners and their corner-RC pairs; the kit's Liberty corner ss_100C_3v00"}
  - {key: corners.ss_100C_3v00.temp_c, value: 100, loosen: down, step: 1,
     source: "the kit's Liberty corner ss_100C_3v00 (operating_conditions temperature)",
     kit: {corner: ss_100C_3v00, attr: temperature}}
  - {key: corners.ss_100C_3v00.vdd, value: 3.00, loosen: up, step: 0.01,
     source: "the kit's Liberty corner ss_100C_3v00 (operating_conditions voltage)",
     kit: {corner: ss_100C_3v00, attr: voltage}}
  - {key: corners.ss_100C_3v00.rc, value: max, loosen: any, other: nom,
     source: "the mission: the corner-RC pairs (slow corner, largest RC)"}
  - {key: corners.ss_100C_3v00.rc_rules, value: sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre,
     loosen: any, other: sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre,
     source: "the mission: the corner-RC pairs; the kit's OpenRCX rules of the largest RC",
     kit: {pdk_file: max}}
  - {key: corners.ff_n40C_3v60.models, value: ff, loosen: any, other: tt,
     source: "the mission: the corners and their corner-RC pairs"}
  - {key: corners.ff_n40C_3v60.temp_c, value: -40, loosen: up, step: 1,
     source: "the mission: the corners and their corner-RC pairs"}
  - {key: corners.ff_n40C_3v60.vdd, value: 3.60, loosen: down, step: 0.01,
     source: "the mission: the corners and their corner-RC pairs"}
  - {key: corners.ff_n40C_3v60.rc, value: min, loosen: any, other: nom,
     source: "the mission: the corner-RC pairs (fast corner, smallest RC)"}
  - {key: corners.ff_n40C_3v60.rc_rules, value: sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre,
     loosen: any, other: sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre,
     source: "the mission: the corner-RC pairs; the kit's OpenRCX rules of the smallest RC",
     kit: {pdk_file: min}}
  # ---- the table grid and its limits, the measurement thresholds
  - {key: liberty.index_1_input_transition_ns, value: [0.10, 0.20, 0.35, 0.55, 0.80, 1.20, 2.00, 3.75], loosen: drop,
     source: "spec.yaml liberty comment: on a 4 x 4 grid the bilinear value was 7-8 % off the simulated one mid-cell, on 7 x 7 8 % (inv_x4's falling energy at ss); its top = limits.max_transition_ns"}
  - {key: liberty.index_2_output_load_pf, value: [0.002, 0.005, 0.010, 0.020, 0.030, 0.050, 0.080], loosen: drop,
     source: "spec.yaml liberty comment: the 8 x 7 grid (interpolation error measured on coarser grids)"}
  - {key: limits.max_transition_ns, value: 3.75, loosen: up, step: 0.01,
     source: "the kit's Liberty default_max_transition; the top of index_1 (no extrapolation)",
     kit: {common: default_max_transition}}
  - {key: limits.max_capacitance, value: largest_characterised_load, loosen: any, other: "0.100",
     source: "spec.yaml limits comment: every output pin's limit is index_2's largest load (no extrapolation)"}
  - {key: liberty.delay_threshold_pct, value: 50, loosen: any, step: 1,
     source: "the kit's Liberty input/output_threshold_pct (delays 50 % to 50 %)",
     kit: {common: input_threshold_pct_rise}}
  - {key: liberty.slew_lower_pct, value: 20, loosen: up, step: 1,
     source: "the kit's Liberty slew_lower_threshold_pct (transitions 20-80 %)",
     kit: {common: slew_lower_threshold_pct_rise}}
  - {key: liberty.slew_upper_pct, value: 80, loosen: down, step: 1,
     source: "the kit's Liberty slew_upper_threshold_pct (transitions 20-80 %)",
     kit: {common: slew_upper_threshold_pct_rise}}
  # ---- the tie test
  - {key: characterisation.tie_dc.current_ua, value: 10, loosen: down, step: 1,
     source: "spec.yaml characterisation comment: a fanout of gates draws pA; 10 uA sourced or sunk at every corner"}
  - {key: characterisation.tie_dc.max_drop_v, value: 0.10, loosen: up, step: 0.01,
     source: "spec.yaml characterisation comment: the tie output within 0.10 V of its rail at that current"}
  # ---- the row
  - {key: row.height_um, value: 4.07, loosen: any, step: 0.005,
     source: "the mission: 'Row 4.07 um'; the kit's SITE unithv",
     kit: {site: unithv, attr: height}}
  - {key: row.site.width_um, value: 0.48, loosen: any, step: 0.005,
     source: "the mission: 'site 0.48 um'; the kit's SITE unithv",
     kit: {site: unithv, attr: width}}
  - {key: row.site.height_um, value: 4.07, loosen: any, step: 0.005,
     source: "the mission: 'Row 4.07 um'; the kit's SITE unithv",
     kit: {site: unithv, attr: height}}
  - {key: row.site.name, value: unithv, loosen: any, other: unithvdbl,
     source: "the kit's thick-oxide single-height site (tech/sky130_fd_sc_hvl.tlef)"}
  - {key: row.met1_tracks.pitch_um, value: 0.37, loosen: any, step: 0.005,
     source: "the mission: '11 met1 tracks, pitch 0.37'; the kit's tracks.info",
     kit: {tracks: met1, attr: pitch}}
  - {key: row.met1_tracks.offset_um, value: 0.185, loosen: any, step: 0.005,
     source: "the kit's tracks.info (met1 Y offset: half the pitch)",
     kit: {tracks: met1, attr: offset}}
  - {key: row.met1_tracks.count, value: 11, loosen: any, step: 1,
     source: "the mission: '11 met1 tracks'; the kit's site height over the met1 pitch",
     kit: {tracks: met1, attr: count, site: unithv}}
  - {key: row.li1_pin_tracks.pitch_um, value: 0.48, loosen: any, step: 0.005,
     source: "the kit's tracks.info (li1 X pitch: one site)",
     kit: {tracks: li1, attr: pitch}}
  - {key: row.li1_pin_tracks.offset_um, value: 0.24, loosen: any, step: 0.005,
     source: "the kit's tracks.info (li1 X offset)",
     kit: {tracks: li1, attr: offset}}
  - {key: row.met1_rail_width_um, value: 0.48, loosen: any, step: 0.005,
     source: "the mission: 'met1 rails of a recorded width': the width recorded here (every cell's rails and the block's followpins)"}
  # ---- the block's constraints (block/block.sdc equals these: tests/test_spec_block.py)
  - {key: block_sdc.clock.period_ns, value: 10.0, loosen: up, step: 0.1,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc; a virtual clock: the IO delays' reference); spec.yaml records no further reason"}
  - {key: block_sdc.input_delay_ns, value: 0.0, loosen: down, step: 0.001,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc); spec.yaml records no further reason"}
  - {key: block_sdc.output_delay_ns, value: 0.0, loosen: down, step: 0.001,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc); spec.yaml records no further reason"}
  - {key: block_sdc.input_transition_ns, value: 0.20, loosen: down, step: 0.01,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc); spec.yaml records no further reason"}
  - {key: block_sdc.output_load_pf, value: 0.010, loosen: down, step: 0.001,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc); spec.yaml records no further reason"}
  - {key: block_sdc.max_transition_ns, value: 1.50, loosen: up, step: 0.01,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc); spec.yaml records no further reason"}
  - {key: block_sdc.max_fanout, value: 8, loosen: up, step: 1,
     source: "spec.yaml block_sdc: the block's constraints (block/block.sdc); spec.yaml records no further reason"}
  - {key: block_sdc.timing_derate.early, value: 0.95, loosen: up, step: 0.01,
     source: "spec.yaml block_sdc: the block's derates (block/block.sdc: -early 0.95); spec.yaml records no further reason"}
  - {key: block_sdc.timing_derate.late, value: 1.05, loosen: down, step: 0.01,
     source: "spec.yaml block_sdc: the block's derates (block/block.sdc: -late 1.05); spec.yaml records no further reason"}
  # ---- the gate tolerances
  - {key: tolerances.liberty_regression.rel, value: 0.01, loosen: up, step: 0.001,
     source: "the mission: 'each committed Liberty figure within 1% (or 0.5 ps) of a fresh run'"}
  - {key: tolerances.liberty_regression.abs_ns, value: 0.0005, loosen: up, step: 0.0001,
     source: "the mission: 'each committed Liberty figure within 1% (or 0.5 ps) of a fresh run'"}
  - {key: tolerances.arc_resim.rel, value: 0.05, loosen: up, step: 0.001,
     source: "the mission: 'one arc per cell re-simulates within 5% or 2 ps'"}
  - {key: tolerances.arc_resim.abs_ns, value: 0.002, loosen: up, step: 0.0001,
     source: "the mission: 'one arc per cell re-simulates within 5% or 2 ps'"}
  - {key: tolerances.arc_resim.abs_pj, value: 0.001, loosen: up, step: 0.0001,
     source: "spec.yaml tolerances comment: the input-toggle energies' floor of the re-simulation"}
  - {key: tolerances.arc_energy_abs_pj, value: 0.001, loosen: up, step: 0.0001,
     source: "spec.yaml tolerances comment: the floor where an arc energy crosses zero (an inverter's falling output: -5 .. +17 fJ)"}
  - {key: tolerances.leakage_gmin.rel, value: 0.01, loosen: up, step: 0.001,
     source: "spec.yaml tolerances and characterisation comments: leakage at leak_gmin vs at leak_gmin/10 (measured: within 0.2 %)"}
  - {key: tolerances.hold_state_rail_frac, value: 0.10, loosen: up, step: 0.01,
     source: "the mission: 'ngspice on the Magic R+C netlist matches the Verilog model at every corner, hold states included'; spec.yaml: Y within 10% of its rail"}
  - {key: tolerances.hold_state_ns, value: 100, loosen: down, step: 1,
     source: "the mission: 'hold states included': each state held this long"}
  - {key: tolerances.lef_pin_offset_um, value: 0.0, loosen: up, step: 0.001,
     source: "the mission: 'Committed LEF equals the regenerated one'"}
  - {key: tolerances.drc_errors_max, value: 0, loosen: up, step: 1,
     source: "the mission: 'Magic drc(full), the kit's KLayout deck and ours: zero on each cell'"}
  - {key: tolerances.datasheet.rel, value: 1.0e-6, loosen: up, step: 1.0e-7,
     source: "spec.yaml tolerances comment: a datasheet figure and the Liberty value are the same table arithmetic, only rounding differs"}
  - {key: tolerances.datasheet.abs, value: 1.0e-9, loosen: up, step: 1.0e-10,
     source: "spec.yaml tolerances comment: only rounding differs"}
  # ---- the generator's placement
  - {key: placement.width_slack_sites, value: 1, loosen: up, step: 0.5,
     source: "spec.yaml placement comment: the width limit tests/test_generators.py holds every logic cell to (narrower than its column bound plus one site)"}
  - {key: placement.minimise, value: [storage_drain, diffusion, width, wire_span], loosen: drop, extra: area,
     source: "spec.yaml placement comment: the storage nets' drain area first (a strike there can flip the state), then all diffusion; tests/test_drain_bound.py holds each storage net to its bound"}
  - {key: placement.storage_nets, value: [Y, YB], loosen: drop, extra: N1,
     source: "spec.yaml placement comment: the nets a C-element stores its state on (Y and its inverse YB)"}
  # ---- the keeper margin
  - {key: keeper_margin.min_margin, value: 1.5, loosen: down, step: 0.01,
     source: "spec.yaml keeper_margin comment: the drawn keeper may grow 50 % stronger (mismatch, an L or W off by a grid step, a model off) and the cell still switches"}
  - {key: keeper_margin.models, value: [tt, ss, ff, sf, fs], loosen: drop, extra: hh,
     source: "spec.yaml keeper_margin comment: the kit's model corners tt, ss, ff and the skewed sf and fs (nfet fast / pfet slow and the other way round); 5 x 2 x 2 = 20 conditions"}
  - {key: keeper_margin.vdd, value: [3.00, 3.60], loosen: drop,
     source: "spec.yaml keeper_margin comment: both supply ends of the corners (5 x 2 x 2 = 20 conditions)"}
  - {key: keeper_margin.temp_c, value: [-40, 100], loosen: drop,
     source: "spec.yaml keeper_margin comment: both temperature ends of the corners (5 x 2 x 2 = 20 conditions)"}
  - {key: keeper_margin.input_slew_ns, value: 0.20, loosen: any, step: 0.01,
     source: "spec.yaml keeper_margin: a condition of the check (20-80 %, every input edge of the arc walk); no further reason recorded"}
  - {key: keeper_margin.load_pf, value: 0.010, loosen: any, step: 0.001,
     source: "spec.yaml keeper_margin: a condition of the check (the output's load); no further reason recorded"}
  - {key: keeper_margin.switch.rail_frac, value: 0.10, loosen: up, step: 0.01,
     source: "spec.yaml keeper_margin comment: the switch criterion, output within 10 % of its new rail"}
  - {key: keeper_margin.switch.within_ns, value: 10.0, loosen: up, step: 0.1,
     source: "spec.yaml keeper_margin comment: the limits are DC-bound (5, 10, 20 and 50 ns give the same limit W within 0.3 %)"}
  - {key: keeper_margin.search.w_max_factor, value: 64, loosen: down, step: 1,
     source: "spec.yaml keeper_margin comment: bisection in log W between the drawn W and 64 x drawn (16 left the x2 keeper C2s unbracketed)"}
  - {key: keeper_margin.search.steps, value: 12, loosen: down, step: 1,
     source: "spec.yaml keeper_margin comment: a fixed step count (the last bracket 64^(1/4096), 0.10 %)"}
  # ---- hardness criteria
  - {key: hardening.threshold_frac, value: 0.5, loosen: any, step: 0.01,
     source: "spec.yaml hardening comment: a drain is sensitive when reverse-biased (mid-rail), an output crossing it a transient"}
  - {key: hardening.search.q_min_fc, value: 2.0, loosen: up, step: 0.1,
     source: "spec.yaml hardening comment: the search bracket's bottom"}
  - {key: hardening.search.q_max_fc, value: 2000.0, loosen: down, step: 1.0,
     source: "spec.yaml hardening comment: the search bracket's top (a vector not flipping there is reported as such)"}
  - {key: hardening.search.steps, value: 11, loosen: down, step: 1,
     source: "spec.yaml hardening comment: 11 steps bracket the critical charge within (q_max/q_min)^(1/2048) = 0.34 %"}
  - {key: hardening.check.rel, value: 0.05, loosen: up, step: 0.001,
     source: "spec.yaml hardening comment: the independent bench's figure vs the engine's"}
  - {key: hardening.body_side.rel_max, value: 0.02, loosen: up, step: 0.001,
     source: "spec.yaml hardening comment: the body tie moved no figure by more than 0.96 % (measured), far inside check.rel"}
  - {key: hardening.drain_area.rel, value: 0.0005, loosen: up, step: 0.0001,
     source: "spec.yaml hardening comment: ten times Magic's printed rounding (5e-5 relative)"}
  - {key: hardening.drain_area.abs_um2, value: 0.001, loosen: up, step: 0.0001,
     source: "spec.yaml hardening comment: below one 5 nm grid step across the narrowest finger (0.0021 um2)"}
  - {key: hardening.corners, value: [tt_025C_3v30, ss_100C_3v00, ff_n40C_3v60], loosen: drop, extra: tt_100C_3v30,
     source: "spec.yaml hardening: every corner of the corners above"}
  # ---- the C2 comparison and the ring against their independent checks
  - {key: c2_compare.corners, value: [tt_025C_3v30, ss_100C_3v00, ff_n40C_3v60], loosen: drop, extra: tt_100C_3v30,
     source: "spec.yaml c2_compare: every corner of the corners above"}
  - {key: c2_compare.tolerance.rel, value: 0.05, loosen: up, step: 0.001,
     source: "spec.yaml c2_compare comment: the bench vs its independent check, relative"}
  - {key: c2_compare.tolerance.abs_ns, value: 0.002, loosen: up, step: 0.0001,
     source: "spec.yaml c2_compare comment: the absolute floor of a delay or transition"}
  - {key: c2_compare.tolerance.abs_pj, value: 0.001, loosen: up, step: 0.0001,
     source: "spec.yaml c2_compare comment: the absolute floor of an energy"}
  - {key: c2_compare.tolerance.abs_um2, value: 0.001, loosen: up, step: 0.0001,
     source: "spec.yaml c2_compare comment: the absolute floor of an area"}
  - {key: c2_compare.tolerance.abs_nw, value: 1.0e-6, loosen: up, step: 1.0e-7,
     source: "spec.yaml c2_compare comment: the absolute floor of a leakage"}
  - {key: ring_sim.corners, value: [tt_025C_3v30, ss_100C_3v00, ff_n40C_3v60], loosen: drop, extra: tt_100C_3v30,
     source: "spec.yaml ring_sim comment: the routed ring extracted and simulated at every corner of the corners above"}
  - {key: ring_sim.timing_corners, value: [tt_025C_3v30, ss_100C_3v00], loosen: drop, extra: ff_n40C_3v60,
     source: "spec.yaml ring_sim comment: the ring in Icarus with OpenSTA's SDF and the stage-delay formula at these corners"}
  - {key: ring_sim.tolerance.cycle_rel, value: 0.15, loosen: up, step: 0.01,
     source: "spec.yaml ring_sim comment: Icarus and the formula vs the extracted ngspice cycle time (15 %)"}
  - {key: ring_sim.tolerance.energy_rel, value: 0.15, loosen: up, step: 0.01,
     source: "spec.yaml ring_sim comment: ngspice's energy per handshake vs OpenSTA's report_power (routed: -7 % at every corner)"}
  - {key: ring_sim.tolerance.kit_energy_rel, value: 0.35, loosen: up, step: 0.01,
     source: "spec.yaml ring_sim comment: the kit ring vs the kit's own Liberty (+28 % at ss): catches a factor of 2"}
  # ---- the CI
  - {key: bench.ci_minutes_max, value: 60, loosen: up, step: 1,
     source: "the mission: 'CI ends within 60 minutes on a 2-core machine'"}
  - {key: bench.marginal_frac_max, value: 0.2, loosen: up, step: 0.01,
     source: "spec.yaml bench comment: one more C-element's CI cost per device at most this fraction of the cost before"}
block/blocks.yaml:
  # the utilisation floors: the gate on the placed block (block/blocks.yaml utilisation_min)
  - {key: ring.utilisation_min, value: 0.70, loosen: down, step: 0.01,
     source: "block/blocks.yaml: the utilisation the ring's floorplan sizes its core for ({utilisation: 0.70}); no further reason recorded"}
  - {key: joinfork.utilisation_min, value: 0.80, loosen: down, step: 0.01,
     source: "block/blocks.yaml: the utilisation the join/fork network's floorplan sizes its core for ({utilisation: 0.80}); no further reason recorded"}
