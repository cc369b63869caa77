# yarcs block floorplan (sourced by block/pnr.tcl).  Lengths in um.
# Three rows of 15 unithv sites: tap | C2 (11 sites) | tap.  The rows are full,
# so no fill cell is needed (the library has none yet); the taps at both row
# ends are 6.24 um apart, inside the latch-up distance of 15 um.
set fp_rows          3
set fp_row_sites     15
set fp_margin_sites  10     ;# die margin left/right: IO pins on met2/met3 and strap ends
set fp_margin_rows   1      ;# die margin bottom/top
set fp_tap_distance  14     ;# tapcell -distance: no interior tap in a 7.2 um row
set fp_density       1.0    ;# global_placement target density: rows are full
# met4 straps join the row rails (VPWR/VGND alternate row by row) and are the block's power pins
set fp_strap_width   1.20
set fp_strap_pitch   4.80
set fp_strap_offset  1.20
