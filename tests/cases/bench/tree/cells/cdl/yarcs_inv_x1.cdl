.SUBCKT yarcs_inv_x1 A B Y VGND VNB VPB VPWR
XM0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ENDS
