* yarcs_tap: well and substrate tap, no devices.  The n-tap ties nwell (VPB)
* to VPWR and the p-tap ties the substrate (VNB) to VGND; LVS sees the ties as
* shorts, so the cell has two nets, VPWR (=VPB) and VGND (=VNB).
.SUBCKT yarcs_tap VPWR VGND VPB VNB
.ENDS yarcs_tap
