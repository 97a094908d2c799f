* conb_1 schematic
* HI is driven by a pfet whose gate sits on a grounded nfet diode, and LO by an nfet
* whose gate sits on a pfet diode, so no gate is tied to a rail.
.SUBCKT conb_1 HI LO VGND VNB VPB VPWR
XMND low low VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH HI low VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPD high high VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNL LO high VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
