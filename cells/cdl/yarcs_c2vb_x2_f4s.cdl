* yarcs_c2vb_x2_f4s: van Berkel's two-input Muller C-element, second W group (x2),
* folding F4S: every device folded into 4 fingers of W/4 laid in 2 stacked diffusion strips
* per network, 2 gate columns each crossing both strips (diffusion splitting:
* cells/topologies.yaml fingers and split).
* The devices are those of yarcs_c2vb_f0 at twice its n W: W_N = W_P = 1.68 um
* (spec.yaml folding: the x2 group, whose W_P lets F4S fit the row); folding keeps
* the total W of every device; LVS sums the fingers of each device.
* Hand-written; device names match cells/topologies.yaml.
.SUBCKT yarcs_c2vb_x2_f4s A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
* pull-down: branch A then B, branch B then A, bridge Y
XMNA1 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNB1 YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNB2 N2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNA2 YB A N2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNY N1 Y N2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
* pull-up: the same, in pfets
XMPA1 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPB1 YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPB2 P2 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPA2 YB A P2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPY P1 Y P2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
.ENDS yarcs_c2vb_x2_f4s
