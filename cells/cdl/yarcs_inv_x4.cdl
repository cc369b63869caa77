* yarcs_inv_x4: inverter, drive x4: 4 finger(s) per device of the library row's W
* (total W below; the layout folds each device into 4 fingers of W/4).  Hand-written.
.SUBCKT yarcs_inv_x4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=0.5
.ENDS yarcs_inv_x4
