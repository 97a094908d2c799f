* fill_1 schematic
.SUBCKT fill_1 VGND VNB VPB VPWR
.ENDS
