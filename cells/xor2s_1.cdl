* xor2s_1 schematic
* y = a ^ b as a static gate on both polarities of each input, the third published netlist of "Turn a
* two-transistor pass XOR into one whose output reaches both rails, in a small gate area", at its sizes. y is
* pulled down through a and b in series or through an and bn in series, and pulled up through a or b in series
* with an or bn. Every device is W = 0.42 um and L = 0.15 um, 0.504 um2 of gate in all.
.SUBCKT xor2s_1 a an b bn y VGND VNB VPB VPWR
XMN1 y a m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 m1 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 y an m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 m2 bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 q a VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 q b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 y an q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 y bn q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
