* yarcs_tiehi: tie-high.  A diode-connected nfet holds the gate node X at VGND, so the
* pfet MP0 ties HI to VPWR; no gate of the cell is on a pin (ESD-safe tie).  Hand-written.
.SUBCKT yarcs_tiehi HI VPWR VGND VPB VNB
XMN0 X X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 HI X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_tiehi
