* yarcs_tielo: tie-low.  A diode-connected pfet holds the gate node X at VPWR, so the
* nfet MN0 ties LO to VGND; no gate of the cell is on a pin (ESD-safe tie).  Hand-written.
.SUBCKT yarcs_tielo LO VPWR VGND VPB VNB
XMN0 LO X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 X X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_tielo
