* xor2tg_1 schematic
* y = a ^ b. One transmission gate passes b while a is low, the other passes bn while a is high.
.SUBCKT xor2tg_1 a an b bn y VGND VNB VPB VPWR
XMN1 b an y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 b a y VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN2 bn a y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 bn an y VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS
