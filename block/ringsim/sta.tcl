# yarcs ring timing: OpenSTA (in openroad) on the routed ring at one corner, run by
# block/ringsim/timing.py once per pass.  Environment:
#   RING_DB                 the routed block's .odb, or (a netlist without layout)
#   RING_VERILOG RING_TOP   a structural netlist and its module
#   RING_LIB                the corner's Liberty (a list for a netlist alone)
#   RING_SPEF               the corner's parasitics (OpenRCX), optional
#   RING_LOAD_PF            load on every output port (spec.yaml block_sdc output_load_pf)
#   RING_ASSIGN             Tcl of set_assigned_transition lines (the slews the loop break
#                           loses, from the pass before), optional
#   RING_QUERIES            Tcl of the reports to print (report_dcalc per cell arc,
#                           report_edges per wire, report_slews per pin), written by
#                           block/ringsim/timing.py from the ring's netlist
#   RING_SDF                write_sdf here (optional)
#   RING_PERIOD RING_TOGGLE the power check (optional): a clock of the ring's cycle time
#                           (ns), every pin of the nets in RING_TOGGLE (a Tcl list) 2
#                           transitions per cycle, then report_power
# Run by openroad for the routed block (RING_DB), by sta for a netlist alone (no LEF needed).
# The loop of the ring is broken by OpenSTA (report_disabled_edges, kind "loop"): the
# disabled arc's delay and output slew are still calculated by report_dcalc.
if {[info exists ::env(RING_DB)]} {
  read_db $::env(RING_DB)
  read_liberty $::env(RING_LIB)
} else {
  foreach lib $::env(RING_LIB) { read_liberty $lib }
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
if {[info exists ::env(RING_QUERIES)]} {
  source $::env(RING_QUERIES)
}
if {[info exists ::env(RING_PERIOD)]} {
  create_clock -name ring_cycle -period $::env(RING_PERIOD)
  foreach n $::env(RING_TOGGLE) {
    set_power_activity -pins [get_pins -of_objects [get_nets $n]] -activity 2.0 -duty 0.5 -clock ring_cycle
  }
  puts "## POWER"
  report_power -digits 8
  puts "## END POWER"
}
if {[info exists ::env(RING_SDF)]} {
  write_sdf -digits 6 -include_typ -no_timestamp $::env(RING_SDF)
}
puts "## DONE"
