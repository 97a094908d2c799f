* inv_1 schematic for the derate tests, supplies first to differ from the extracted order
.subckt inv_1 VPWR VGND VPB VNB A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends inv_1
