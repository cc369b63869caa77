* yarcs_c2asym_x2_f2: asymmetric two-input C-element with a plus input B, second W group (x2),
* folding F2: every device folded into 2 fingers of W/2 (cells/topologies.yaml fingers).
* The devices are those of yarcs_c2asym_f0 at twice its n W: W_N = W_P = 1.68 um
* (spec.yaml folding: the x2 group, whose W_P lets F4S fit the row); folding keeps
* the total W of every device; LVS sums the fingers of each device.
* Hand-written; device names match cells/topologies.yaml.
.SUBCKT yarcs_c2asym_x2_f2 A B Y VPWR VGND VPB VNB
* output inverter
XMN0 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMP0 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
* pull-down: A in series with (B || Y)
XMNA N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNB YB B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XMNY YB Y N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
* pull-up: A || (B in series with Y)
XMPA YB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPB P1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMPY YB Y P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
.ENDS yarcs_c2asym_x2_f2
