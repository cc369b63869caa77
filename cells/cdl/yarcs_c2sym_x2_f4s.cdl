* yarcs_c2sym_x2_f4s: static symmetric two-input Muller C-element, second W group (x2),
* folding F4S: every device folded into 4 fingers of W/4 laid in 2 stacked diffusion strips
* per network, 2 gate columns each crossing both strips (diffusion splitting:
* cells/topologies.yaml fingers and split).
* The devices are those of yarcs_c2sym_f0 at twice its n W: W_N = W_P = 1.68 um
* (spec.yaml folding: the x2 group, whose W_P lets F4S fit the row); folding keeps
* the total W of every device; LVS sums the fingers of each device.
* Hand-written; device names match cells/topologies.yaml.
.SUBCKT yarcs_c2sym_x2_f4s A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
* pull-down: A-B series stack
XMNA1 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNB1 YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
* pull-down: Y in series with A||B (feedback branch)
XMNY YB Y XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNA2 XN A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNB2 XN B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
* pull-up: A-B series stack
XMPA1 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPB1 YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
* pull-up: Y in series with A||B (feedback branch)
XMPY YB Y XP VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPA2 XP A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPB2 XP B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
.ENDS yarcs_c2sym_x2_f4s
