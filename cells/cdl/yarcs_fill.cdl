* yarcs_fill_1, yarcs_fill_2: row fillers (nwell, hvi, implants, hvntm, rails), no devices.
.SUBCKT yarcs_fill_1 VGND VNB VPB VPWR
.ENDS yarcs_fill_1
.SUBCKT yarcs_fill_2 VGND VNB VPB VPWR
.ENDS yarcs_fill_2
