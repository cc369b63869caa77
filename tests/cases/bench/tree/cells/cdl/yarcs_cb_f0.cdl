.SUBCKT yarcs_cb_f0 A B Y VGND VNB VPB VPWR
XM0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM2 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM3 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM4 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM5 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM6 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM7 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM8 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM10 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XM11 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ENDS
