# yarcs ring timing: OpenSTA (in openroad) on the routed ring at one corner, run by
# block/ring_timing.py once per pass.  Environment:
#   RING_DB                 the routed block's .odb, or (a netlist without layout)
#   RING_VERILOG RING_TOP   a structural netlist and its module, with TECH_LEF CELL_LEF
#   RING_LIB                the corner's Liberty
#   RING_SPEF               the corner's parasitics (OpenRCX), optional
#   RING_LOAD_PF            load on every output port (spec.yaml block_sdc output_load_pf)
#   RING_ASSIGN             Tcl of set_assigned_transition lines (the slews the loop break
#                           loses, from the pass before), optional
#   RING_QUERIES            Tcl of the reports to print (report_dcalc per cell arc,
#                           report_edges per wire, report_slews per pin), written by
#                           block/ring_timing.py from the ring's netlist
#   RING_SDF                write_sdf here (optional)
# The loop of the ring is broken by OpenSTA (report_disabled_edges, kind "loop"): the
# disabled arc's delay and output slew are still calculated by report_dcalc.
if {[info exists ::env(RING_DB)]} {
  read_db $::env(RING_DB)
  read_liberty $::env(RING_LIB)
} else {
  read_lef $::env(TECH_LEF)
  read_lef $::env(CELL_LEF)
  read_liberty $::env(RING_LIB)
  read_verilog $::env(RING_VERILOG)
  link_design $::env(RING_TOP)
}
if {[info exists ::env(RING_SPEF)]} {
  read_spef $::env(RING_SPEF)
}
set_load $::env(RING_LOAD_PF) [all_outputs]
if {[info exists ::env(RING_ASSIGN)]} {
  source $::env(RING_ASSIGN)
}
puts "## DISABLED"
report_disabled_edges
puts "## END DISABLED"
source $::env(RING_QUERIES)
if {[info exists ::env(RING_SDF)]} {
  write_sdf -digits 6 -include_typ -no_timestamp $::env(RING_SDF)
}
puts "## DONE"
