* yarcs_c2asym_f0: asymmetric two-input C-element with a plus input B, no folding (F0).
* Y rises when A and B are both high and falls when A falls, whatever B: next Y =
* A.(B + Y).  Static: the pull-down is nfet A in series with (B parallel Y), the
* pull-up pfet A in parallel with (B in series with Y); the output inverter drives Y
* and feeds it back.  Hand-written; device names match cells/topologies.yaml.
* Internal nodes: YB, N1 (below the B||Y pair), P1 (between the B and Y pfets).
.SUBCKT yarcs_c2asym_f0 A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* pull-down: A in series with (B || Y)
XMNA N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNY YB Y N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* pull-up: A || (B in series with Y)
XMPA YB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPB P1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMPY YB Y P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ENDS yarcs_c2asym_f0
