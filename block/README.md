# block/: the routed C2 join tree

A join tree of `yarcs_c2sym_f0` (inputs i0..i3), a fourth C2 with B tied high by
`yarcs_tiehi`, and `yarcs_buf_x2` driving the output y, placed and routed
by a direct OpenROAD script (no ORFS flow: its repair steps remove async cells).

    make lef          # regenerate the LEF into build/lef, compare with lib/lef/yarcs.lef
    make lef-update   # write lib/lef/yarcs.lef (after the cells change; then commit it)
    make block        # place & route, merged GDS, SPEF per corner, report_checks
    make block-drc    # Magic drc(full) + kit KLayout deck + rules/yarcs_hv.drc (flattened block)
    make block-lvs    # Magic extraction vs write_verilog -include_pwr_gnd (netgen)

| file | what |
|---|---|
| block.v | the netlist, by hand (taps and fillers are added by pnr.tcl) |
| block.sdc | constraints; values = spec.yaml block_sdc (tests/test_spec_block.py) |
| corners.tcl | corner -> Liberty, RC rules; pairs = spec.yaml corners |
| floorplan.tcl | rows, margins, tap distance, density, fillers, power straps |
| pnr.tcl | floorplan, tracks (kit hvl tracks.info), tapcell, pdngen, pins, placement, fill, routing |
| rcx.tcl, sta.tcl | extract_parasitics + write_spef per corner; report_checks per corner |
| run_block.py | runs the Tcl with spec.yaml values (seed, iterations, row), the tap and fillers of cells/topologies.yaml, and the Liberty (every cell of block.v must be in it) or a STUB |
| stub_liberty.py | placeholder Liberty (marked STUB) of every cell of the list, from its entry, while lib/liberty/*.lib are missing |
| merge_gds.py | routed DEF + build/gds cells -> build/block/block.gds (KLayout) |
| v2spice.py | write_verilog -include_pwr_gnd -> SPICE over cells/cdl/*.cdl |
| signoff.py | merge, DRC (flow/drc.py) and LVS (flow/netgen_setup.tcl, flow/lvs.py) |

Outputs in build/block: block.def/.odb/.pwr.v, block.gds, block.<corner>.spef,
sta.rpt, drc/summary.txt, lvs/summary.txt, and a log per step.
