* yarcs_c2sym_f0: static symmetric two-input Muller C-element, no folding (F0).
* Yb = NOT(A.B + Y.(A+B)); the output inverter drives Y and feeds it back.
* Pull-down and pull-up are mirror images: A-B in series, in parallel with
* Y in series with A||B.  Hand-written; device names match cells/topologies.yaml.
* Internal nodes: YB (complex-gate output), N1/P1 (series A-B stack),
* XN/XP (feedback branch: Y device to A||B).
.SUBCKT yarcs_c2sym_f0 A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* pull-down: A-B series stack
XMNA1 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB1 YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* pull-down: Y in series with A||B (feedback branch)
XMNY YB Y XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNA2 XN A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB2 XN B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* pull-up: A-B series stack
XMPA1 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB1 YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* pull-up: Y in series with A||B (feedback branch)
XMPY YB Y XP VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPA2 XP A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB2 XP B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_c2sym_f0
