* xor2pn_1 schematic for the derate, chain and characteriser tests: b passes while a is low, bn while a is high
.subckt xor2pn_1 y b bn a an VPWR VGND VPB VNB
X0 y an b VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 y a bn VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends xor2pn_1
