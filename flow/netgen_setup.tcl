# netgen setup for yarcs LVS: the kit's sky130A_setup.tcl, then a tighter W/L
# tolerance on the two thick-oxide devices.  The kit allows 1 %, which hides a
# one-grid-step (0.005 um) W error on any device wider than 0.5 um; flow/lvs.py
# sets YARCS_PROP_TOL to half a grid step over the largest W or L in the schematic.
# Run by flow/lvs.py:
#   netgen -batch lvs "lay.spice CELL" "cells/cdl/CELL.cdl CELL" flow/netgen_setup.tcl out.rpt -json
# with YARCS_KIT_SETUP = $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl.
source $::env(YARCS_KIT_SETUP)
set yarcs_tol $::env(YARCS_PROP_TOL)
foreach dev {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5} {
    foreach c {-circuit1 -circuit2} {
        if {[lsearch [cells list -all $c] $dev] >= 0} {
            property "$c $dev" tolerance [list l $yarcs_tol] [list w $yarcs_tol]
        }
    }
}
