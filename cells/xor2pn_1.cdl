* xor2pn_1 schematic
* y = a ^ b through two nfet pass devices of the published size, W = 1 um and L = 0.15 um: one passes b
* while a is low, the other passes bn while a is high. A high y stops about a threshold below the supply,
* so this cell is the study's reduced-swing baseline.
.SUBCKT xor2pn_1 a an b bn y VGND VNB VPB VPWR
XMN1 b an y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMN2 bn a y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ENDS
