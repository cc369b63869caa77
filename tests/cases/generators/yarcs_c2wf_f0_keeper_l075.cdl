* Generator case (not a library cell): the weak-feedback C2 (cells/cdl/yarcs_c2wf_f0.cdl)
* with its keeper at L 0.75 um instead of 1.5, a legal CDL.  With this L the router's
* first routing took B's gate contact on the lower level while B's pin had been placed
* against the upper level's pad: the pin was drawn apart from its gate (generators/logic.py
* Router.joins_pin now refuses such a routing; generators/connect.py names the cut net).
* Devices as in the library CDL but the keeper's L (tests/test_generators.py checks this).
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
XMNK YB Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.75
XMPK YB Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75
.ENDS yarcs_c2wf_f0
