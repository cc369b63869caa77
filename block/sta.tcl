# yarcs block: timing at every corner of block/corners.tcl with the extracted
# SPEF of that corner (block/rcx.tcl), against block/block.sdc.
set root $::env(YARCS_ROOT)
set out  $::env(BLOCK_OUT)
source [file join $root block/corners.tcl]
read_db [file join $out $::env(BLOCK_NAME).odb]
define_corners {*}[dict keys $yarcs_corners]
dict for {corner view} $yarcs_corners {
  read_liberty -corner $corner [file join $::env(LIB_DIR) [file tail [dict get $view liberty]]]
}
read_sdc $::env(BLOCK_SDC)
dict for {corner view} $yarcs_corners {
  read_spef -corner $corner [file join $out $::env(BLOCK_NAME).$corner.spef]
}
set rpt [file join $out sta.rpt]
set fh [open $rpt w]
puts $fh "# yarcs block timing; Liberty from $::env(LIB_DIR)"
close $fh
dict for {corner view} $yarcs_corners {
  puts "yarcs: corner $corner"
  report_checks -corner $corner -path_delay max -fields {slew cap input_pins} -digits 3 >> $rpt
  report_checks -corner $corner -path_delay min -fields {slew cap input_pins} -digits 3 >> $rpt
  puts [format "yarcs: %s worst slack max %.3f min %.3f ns" $corner [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
puts "yarcs: wrote $rpt"
