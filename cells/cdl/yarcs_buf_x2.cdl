* yarcs_buf_x2: buffer, drive x2: an input inverter A -> AB (one finger per device)
* and an output inverter AB -> Y of 2 finger(s) per device (total W below).  Hand-written.
.SUBCKT yarcs_buf_x2 A Y VPWR VGND VPB VNB
* input stage
XMN0 AB A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* output stage
XMN1 Y AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMP1 Y AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=0.5
.ENDS yarcs_buf_x2
