* Inverter drawn from a placement that is not JSON
.subckt garbled_1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64u L=0.15u
.ends garbled_1
