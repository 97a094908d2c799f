* tap_1 schematic
.SUBCKT tap_1 VGND VNB VPB VPWR
.ENDS
