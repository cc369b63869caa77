# yarcs block floorplan, the same for every block (sourced by block/pnr.tcl).  Lengths in um.
# Rows and sites per row are the block's (block/blocks.yaml, FP_ROWS x FP_ROW_SITES);
# rows alternate R0, MX, R0, ...: neighbours share a rail and, across VPWR, the nwell.
# The join tree: five rows of 30 unithv sites, a tap at each row end (13.44 um apart,
# inside the latch-up distance of 15 um) and 26 sites between for 99 sites of logic
# (every logic cell of the list), the rest filled with the fillers of
# cells/topologies.yaml (block/run_block.py passes them, widest first).  (Two rows of
# 28 sites: detailed_placement could not move the third C2 into the second row, DPL-0036.)
set fp_margin_sites  10     ;# die margin left/right: IO pins on met2/met3 and strap ends
set fp_margin_rows   1      ;# die margin bottom/top
set fp_tap_distance  14     ;# tapcell -distance (<= 15 um latch-up rule LU)
set fp_density       0.70   ;# global_placement target density
# met4 straps join the row rails (VPWR and VGND alternate row by row)
# and are the block's power pins
set fp_strap_width   1.20
set fp_strap_pitch   4.80
set fp_strap_offset  1.20
