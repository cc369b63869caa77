* Generator case (not a library cell): a C2 whose YB is held by a weak keeper inverter
* Y -> YB of minimum W and long L beside full-W devices: unequal W on shared diffusion,
* a 2 um gate, and (folded variant) fingers of W/2.  Hand-written.
.SUBCKT yarcs_case_keeper A B Y VPWR VGND VPB VNB
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMNA N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMNK YB Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
XMPK YB Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
.ENDS yarcs_case_keeper
