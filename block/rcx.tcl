# yarcs block: parasitics of the routed block for one corner (OpenRCX), run by
# block/run_block.py rcx once per corner with BLOCK_CORNER set.
set root $::env(YARCS_ROOT)
set out  $::env(BLOCK_OUT)
set corner $::env(BLOCK_CORNER)
source [file join $root block/corners.tcl]
set rules [file join $::env(PDK_ROOT) [dict get $yarcs_corners $corner rc_rules]]
read_db [file join $out $::env(BLOCK_NAME).odb]
define_process_corner -ext_model_index 0 [dict get $yarcs_corners $corner rc]
extract_parasitics -ext_model_file $rules
write_spef [file join $out $::env(BLOCK_NAME).$corner.spef]
puts "yarcs: $corner parasitics from $rules"
