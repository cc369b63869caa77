* yarcs_inv_x1: inverter, drive x1: 1 finger(s) per device of the library row's W
* (total W below; the layout folds each device into 1 fingers of W/1).  Hand-written.
.SUBCKT yarcs_inv_x1 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_inv_x1
