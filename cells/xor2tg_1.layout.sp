* xor2tg_1 layout netlist, drawn by lclayout
* Passes b while a is low and bn while a is high.
.subckt xor2tg_1 a an b bn y VPWR VGND VPB VNB
MN0 y an b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 y a b VPB sky130_fd_pr__pfet_01v8 W=0.84u L=0.15u
MN1 y a bn VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 y an bn VPB sky130_fd_pr__pfet_01v8 W=0.84u L=0.15u
.ends xor2tg_1
