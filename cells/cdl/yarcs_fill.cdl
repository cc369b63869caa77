* yarcs_fill_1, yarcs_fill_2: row fillers (nwell, hvi, implants, hvntm, rails), no devices.
.SUBCKT yarcs_fill_1 VPWR VGND VPB VNB
.ENDS yarcs_fill_1
.SUBCKT yarcs_fill_2 VPWR VGND VPB VNB
.ENDS yarcs_fill_2
