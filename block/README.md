# block/: routed blocks

One flow for every block of `blocks.yaml`: a block is its netlist of yarcs cells, its top
module, its SDC and a floorplan (rows x sites, or a utilisation the core is sized for).
Placed and routed by a direct OpenROAD script (no ORFS flow: its repair steps remove
async cells), signed off on the merged GDS.

| block | netlist | what |
|---|---|---|
| `block` | block.v | the join tree of C2s using every logic cell (by hand) |
| `ring` | ring.v | the four-stage micropipeline control ring with its start input (by hand) |
| `joinfork` | build/joinfork/joinfork.src.v | a random join/fork network of 120 C2s and 40 inverters (gen_block.py, fixed seed) |

    make lef            # regenerate the LEF into build/lef, compare with lib/lef/yarcs.lef
    make lef-update     # write lib/lef/yarcs.lef (after the cells change; then commit it)
    make NAME           # netlist, start-up proof and power-up (a block with a start input),
                        # place & route, merged GDS, SPEF per corner, report_checks
    make NAME-drc       # Magic drc(full) + kit KLayout deck + rules/yarcs_hv.drc (flattened block)
    make NAME-lvs       # Magic extraction vs write_verilog -include_pwr_gnd (netgen)

## The ring (ring.v)

Stage i is a C2 of the request from stage i-1 and the inverted acknowledge from stage i+1:
c0 = C(!c3, !c1) (yarcs_c2sym_f0), c1 = C(g01, !c2) (yarcs_c2wf_f0), c2 = C(c1, !c3)
(yarcs_c2vb_f0), c3 = c2 & (c0 | c3) (yarcs_c2asym_f0, its plus input B the acknowledge).
The link from stage 3 back to stage 0 is inverting (its request and its acknowledge both pass
an inverter). The request from stage 0 into stage 1 passes an asymmetric C2 with `start` on
its plus input: g01 = c0 & (start | g01).

Why this shape (ring_logic.py proves it; tests/test_ring.py plants the alternatives):
- A ring of C2s without the inverting link has resting states (0000, 0101, 1010, 1111 of
  the four stages); a gate that passes its input once start is high keeps every one of
  them a resting state while start is low, so no gate on the start path can make start-up
  unique. The inverting link leaves the running ring with no resting state at all.
- While start is low, g01 can only fall; once it has, stage 1 can only fall and the ring
  drains to c0=1 c1=c2=c3=0. With stage 3 symmetric two resting states remain; with the
  asymmetric stage 3 (it falls with its request) one does, and every run from every
  initial state ends there.
- When start rises, g01 follows c0 and the token runs; every loop gate toggles on every
  cycle, no excitation on the loop is withdrawn (speed-independent).

The observed outputs y0..y3 are c0..c3 through buffers (c2, c3 first through asymmetric C2s
whose plus input a tie holds high: tie-high directly, tie-low through an inverter).

## Files

| file | what |
|---|---|
| blocks.yaml, blocks.py | the block list, read and checked; floorplan from a utilisation (`plan`) |
| block.v, ring.v | hand-written netlists (taps and fills are added by pnr.tcl) |
| gen_block.py | the join/fork network generator (fixed seed; cells taken from the list by their logic) |
| ring_logic.py | start-up and run of a netlist as speed-independent logic, every initial state and interleaving; a failure says what is wrong, naming the instance and net (the start input read by no gate, a loop gate fed by a tie, no resting state ...) |
| ring_powerup.py | the routed ring's netlist in ngspice from a fast and a slow supply ramp, every corner |
| block.sdc | constraints; values = spec.yaml block_sdc (tests/test_spec_block.py) |
| corners.tcl | corner -> Liberty, RC rules; pairs = spec.yaml corners |
| floorplan.tcl | margins, tap distance, density, power straps (the same for every block) |
| pnr.tcl | floorplan, tracks (kit hvl tracks.info), tapcell, pdngen, pins, placement, utilisation, fill, routing |
| rcx.tcl, sta.tcl | extract_parasitics + write_spef per corner; report_checks per corner |
| run_block.py | runs a step (gen, logic, pnr, rcx) of one block with spec.yaml values, the tap and fillers of cells/topologies.yaml and the Liberty (every cell of the netlist must be in it) or a STUB |
| stub_liberty.py | placeholder Liberty (marked STUB) of every cell of the list, while lib/liberty/*.lib are missing |
| merge_gds.py | routed DEF + build/gds cells -> build/NAME/NAME.gds (KLayout) |
| v2spice.py | write_verilog -include_pwr_gnd -> SPICE over cells/cdl/*.cdl |
| signoff.py | merge, DRC (flow/drc.py) and LVS (flow/netgen_setup.tcl, flow/lvs.py) of a block; a failed LVS names the first mismatch netgen lists: the instance of the routed netlist (or the first property error) and the nets, the layout's names as the routed DEF's instances |
| products.py | readers of the products apart from the tools (DEF rows, utilisation, summaries) |
| report.py | the report's section on the blocks (`report_lines()`) |

Outputs in build/NAME: NAME.def/.odb/.pwr.v/.v/.util, NAME.gds, NAME.<corner>.spef, sta.rpt,
drc/summary.txt, lvs/summary.txt, a log per step; the ring also NAME.logic.txt and
powerup/powerup.json; a generated block its netlist NAME.src.v.
