* xor2tg_1 schematic for the derate tests: b passes while a is low, bn while a is high
.subckt xor2tg_1 y b bn a an VPWR VGND VPB VNB
X0 y an b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 y a b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 y a bn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 y an bn VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends xor2tg_1
