* yarcs_c2wf_x2_f4s: weak-feedback two-input Muller C-element, second W group (x2),
* folding F4S: every device folded into 4 fingers of W/4 laid in 2 stacked diffusion strips
* per network, 2 gate columns each crossing both strips (diffusion splitting:
* cells/topologies.yaml fingers and split).
* The devices are those of yarcs_c2wf_f0 at twice its n W: W_N = W_P = 1.68 um
* (spec.yaml folding: the x2 group, whose W_P lets F4S fit the row); folding keeps
* the total W of every device; LVS sums the fingers of each device.
* The keeper (MNK, MPK: W 0.42 um, the smallest bin) stays one finger.
* Hand-written; device names match cells/topologies.yaml.
.SUBCKT yarcs_c2wf_x2_f4s A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
* pull-down: A-B series stack
XMNA N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNB YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
* pull-up: A-B series stack
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPB YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
* keeper: weak inverter Y -> YB
XMNK YB Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
XMPK YB Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5
.ENDS yarcs_c2wf_x2_f4s
