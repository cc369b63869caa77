* yarcs_c2wf_f0: weak-feedback two-input Muller C-element, no folding (F0).
* YB is pulled down by A and B in series and up by A and B in series; the output
* inverter drives Y; a weak inverter Y -> YB (the keeper: minimum W, long L) holds YB
* while A and B differ and is overpowered by either stack.  Ratioed: the keeper's
* margin is checked at every corner (char/keeper.py).  L = 1.5 um: at L = 1.0 the p
* stack overpowered an nfet keeper only 1.13x stronger than drawn (sf, -40 C, 3.0 V),
* below spec.yaml keeper_margin.min_margin (1.5).  Hand-written; device names
* match cells/topologies.yaml.  Internal nodes: YB, N1/P1 (series stacks).
.SUBCKT yarcs_c2wf_f0 A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* pull-down: A-B series stack
XMNA N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* pull-up: A-B series stack
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* keeper: weak inverter Y -> YB
XMNK YB Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
XMPK YB Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5
.ENDS yarcs_c2wf_f0
