# yarcs block: place and route one block of block/blocks.yaml with a direct OpenROAD script.
# No ORFS flow: its floorplan and repair steps remove or resize async cells.
# Run by block/run_block.py, which reads blocks.yaml and spec.yaml and sets the environment:
#   YARCS_ROOT, BLOCK_OUT, TECH_LEF, CELL_LEF, LIB_DIR, TRACKS_INFO,
#   BLOCK_NAME, BLOCK_NETLIST, BLOCK_TOP, BLOCK_SDC (the block's entry),
#   FP_ROWS, FP_ROW_SITES (its floorplan, block/blocks.py plan), BLOCK_UTIL_MIN,
#   BLOCK_SEED, BLOCK_GPL_ITER, BLOCK_DRT_ITER (spec.yaml block:),
#   ROW_SITE, SITE_W, ROW_H, RAIL_W (spec.yaml row:),
#   TAP_CELL, FILL_CELLS (the tap and the fillers of cells/topologies.yaml)
set root $::env(YARCS_ROOT)
set out  $::env(BLOCK_OUT)
source [file join $root block/corners.tcl]
# BLOCK_FLOORPLAN: another floorplan file (experiments); default block/floorplan.tcl
source [expr {[info exists ::env(BLOCK_FLOORPLAN)] ? $::env(BLOCK_FLOORPLAN) : [file join $root block/floorplan.tcl]}]

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
define_corners {*}[dict keys $yarcs_corners]
dict for {corner view} $yarcs_corners {
  # LIB_DIR is lib/liberty, or the STUB folder while char/ has not written the views
  read_liberty -corner $corner [file join $::env(LIB_DIR) [file tail [dict get $view liberty]]]
}
set name $::env(BLOCK_NAME)
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
read_sdc $::env(BLOCK_SDC)

# --- floorplan: rows of unithv, core on the site grid, margin for IO pins and straps
set site_w $::env(SITE_W)
set row_h $::env(ROW_H)
set mx [expr {$fp_margin_sites * $site_w}]
set my [expr {$fp_margin_rows * $row_h}]
set core_w [expr {$::env(FP_ROW_SITES) * $site_w}]
set core_h [expr {$::env(FP_ROWS) * $row_h}]
initialize_floorplan -site $::env(ROW_SITE) \
  -die_area [list 0 0 [expr {2 * $mx + $core_w}] [expr {2 * $my + $core_h}]] \
  -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]]

# tracks from the kit's hvl tracks.info: "<layer> X|Y <offset> <pitch>"
set fh [open $::env(TRACKS_INFO)]
set tracks [dict create]
foreach line [split [read $fh] "\n"] {
  if {[llength $line] == 4} { dict set tracks [lindex $line 0] [lindex $line 1] [lrange $line 2 3] }
}
close $fh
dict for {layer xy} $tracks {
  lassign [dict get $xy X] xo xp
  lassign [dict get $xy Y] yo yp
  make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

# --- taps at both row ends and every fp_tap_distance um (latch-up LU: diff within 15 um of a tap)
tapcell -tapcell_master $::env(TAP_CELL) -endcap_master $::env(TAP_CELL) -distance $fp_tap_distance \
  -tap_prefix TAP_ -endcap_prefix TAPEND_

# --- power: cell rails (met1 followpins) joined by met4 straps that are the block's power pins
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width $::env(RAIL_W) -followpins
add_pdn_stripe -grid core -layer met4 -width $fp_strap_width -pitch $fp_strap_pitch \
  -offset $fp_strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# --- IO pins on met2 (vertical) / met3 (horizontal) at the die edge, then placement.
# global_placement is deterministic (no seed option in OpenROAD 26Q2); its only
# iteration-count option bounds the initial placement.
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 1.0 -min_distance 0.96
global_placement -density $fp_density -initial_place_max_iter $::env(BLOCK_GPL_ITER)
detailed_placement
# utilisation: every cell placed so far (the netlist's and the taps) over the core area;
# the fills come next and are not counted
set core [[ord::get_db_block] getCoreArea]
set core_a [expr {double([$core dx]) * [$core dy]}]
set cell_a 0.0
set ntap 0
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  set cell_a [expr {$cell_a + double([$m getWidth]) * [$m getHeight]}]
  if {[$m getName] eq $::env(TAP_CELL)} { incr ntap }
}
set util [expr {$cell_a / $core_a}]
set fh [open [file join $out $name.util] w]
puts $fh [format "utilisation %.4f cells_um2 %.3f core_um2 %.3f taps %d rows %s row_sites %s" $util \
  [expr {$cell_a / 1e6}] [expr {$core_a / 1e6}] $ntap $::env(FP_ROWS) $::env(FP_ROW_SITES)]
close $fh
puts [format "yarcs: utilisation %.4f (cells incl. %d taps over the core; minimum %s)" $util $ntap $::env(BLOCK_UTIL_MIN)]
if {$util < $::env(BLOCK_UTIL_MIN)} { error "yarcs: utilisation $util below $::env(BLOCK_UTIL_MIN) (block/blocks.yaml)" }
# every gap filled: a gap breaks nwell/hvi/implant continuity (HV nwell spacing 2.0 um)
filler_placement -prefix FILL_ $::env(FILL_CELLS)
check_placement -verbose
# rows must be continuous (well/implant continuity, HV nwell spacing 2.0 um): count empty sites
set free 0
foreach row [[ord::get_db_block] getRows] {
  set rb [$row getBBox]
  set used 0
  foreach inst [[ord::get_db_block] getInsts] {
    set ib [$inst getBBox]
    if {[$ib yMin] == [$rb yMin] && [$ib xMin] >= [$rb xMin] && [$ib xMax] <= [$rb xMax]} {
      incr used [expr {[$ib xMax] - [$ib xMin]}]
    }
  }
  incr free [expr {[$rb xMax] - [$rb xMin] - $used}]
}
puts "yarcs: empty row length [expr {$free / 1000.0}] um"
if {$free != 0} { error "yarcs: rows not full ($free dbu empty): a gap breaks nwell/hvi continuity" }
global_connect

# --- routing: li1 pins are reached through mcon from met1
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -droute_end_iter $::env(BLOCK_DRT_ITER) -or_seed $::env(BLOCK_SEED) \
  -output_drc [file join $out drt.rpt] -verbose 1
set drt_violations [detailed_route_num_drvs]
puts "yarcs: detailed_route violations $drt_violations"

global_connect
write_db [file join $out $name.odb]
write_def [file join $out $name.def]
write_verilog -include_pwr_gnd [file join $out $name.pwr.v]
write_verilog [file join $out $name.v]
if {$drt_violations != 0} { error "yarcs: detailed_route left $drt_violations violations ([file join $out drt.rpt])" }
