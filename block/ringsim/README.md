# block/ringsim/: the routed ring after extraction, at gate level, beside the kit

Settings: spec.yaml `ring_sim` (the block of block/blocks.yaml,
the observed net, corners, bench, tolerances, each of our cells as kit cells).

    make ring-sim      # Magic R+C of the ring's merged GDS, ngspice at every corner
    make ring-timing   # OpenSTA stage delays + SDF, the formula, Icarus, OpenSTA energy
    make ring-kit      # the ring unwired: ours and the kit's, ngspice and the Liberty

| file | what |
|---|---|
| graph.py | the ring's logic from its netlist: the held state (the one stable state with start low), the event graph of the running ring (a marked graph), its cycle time = max over simple cycles of delays / tokens |
| sim.py | extraction of the routed ring (flat GDS, leaf pin labels renamed to their nets from the DEF and the routed netlist, Magic R+C); the ngspice bench from the supply ramp; the unwired rings (our cells' extracted netlists, kit cells extracted in place); `report_lines()` |
| timing.py | OpenSTA (sta.tcl): stage delays, the loop break repaired (its arcs' report_dcalc delays into the SDF, its slews assigned), report_power; the formula; Icarus with the SDF |
| sta.tcl | the OpenSTA script (openroad on the routed .odb, or sta on a netlist alone) |
| bench.sp.tmpl | the ngspice deck: supply ramp, start low, hold, start rises; wrdata of the observed net, the supply current and every net |

Products in build/<block> (build/ring): extraction.json, extracted.json, timing.json,
unwired.json, sim/ (the extracted netlist, per corner sta_<corner>/ with delays.json and
ring.sdf).  tests/test_ring_sim.py reads them.
