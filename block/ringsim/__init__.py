"""The routed ring after extraction, at gate level, and beside the kit: graph.py (the
ring's logic: held state, event graph, cycle formula), sim.py (Magic R+C of the routed
ring, the ngspice bench, the unwired rings of ours and the kit's; the report's
section), timing.py (OpenSTA's stage delays, SDF and energy; Icarus).
A folder of its own: block/block.mk rebuilds every block when a block/*.py changes."""
