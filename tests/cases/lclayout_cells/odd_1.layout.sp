* Inverter whose nfet names a model outside the kit
.subckt odd_1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nokit_nfet W=0.42u L=0.15u
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64u L=0.15u
.ends odd_1
