* spare_1 schematic
* Y1 = !A1, Y2 = !(A2 & B2) and Y3 = !(A3 | B3), each gate with pins of its own. The inverter and the
* NAND2 have the sizes of the kit's inv_1 and nand2_1. The NOR2 pull-up is four series pairs of 0.64 um
* pfets in parallel, each with a middle node of its own. Two pairs have the B3 pfet at VPWR and the A3 pfet
* at Y3, and two the A3 pfet at VPWR and the B3 pfet at Y3. Its pull-down is four nfets of 0.485 um, two
* on A3 and two on B3.
.SUBCKT spare_1 A1 A2 B2 A3 B3 Y1 Y2 Y3 VGND VNB VPB VPWR
XMN1 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2A Y2 A2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A Y2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2B Y2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3B1 p31 B3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3A1 Y3 A3 p31 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3B2 p32 B3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3A2 Y3 A3 p32 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3A3 p33 A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3B3 Y3 B3 p33 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3A4 p34 A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP3B4 Y3 B3 p34 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN3A1 Y3 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.485 l=0.15
XMN3A2 Y3 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.485 l=0.15
XMN3B1 Y3 B3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.485 l=0.15
XMN3B2 Y3 B3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.485 l=0.15
.ENDS
