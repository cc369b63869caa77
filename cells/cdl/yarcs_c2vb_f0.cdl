* yarcs_c2vb_f0: van Berkel's two-input Muller C-element, no folding (F0).
* Each network has two series branches from its rail to YB, A then B and B then A,
* and a Y-gated device bridging their middle nodes: the pull-down conducts for
* AB + AY + BY, the pull-up for !A!B + !A!Y + !B!Y, so YB = NOT maj(A, B, Y); the
* output inverter drives Y and feeds it back.  Hand-written; device names match
* cells/topologies.yaml.  Internal nodes: YB, N1/N2 and P1/P2 (branch middles).
.SUBCKT yarcs_c2vb_f0 A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* pull-down: branch A then B, branch B then A, bridge Y
XMNA1 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB1 YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB2 N2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNA2 YB A N2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNY N1 Y N2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* pull-up: the same, in pfets
XMPA1 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB1 YB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB2 P2 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPA2 YB A P2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPY P1 Y P2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_c2vb_f0
