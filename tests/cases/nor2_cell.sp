* nor2 of the published starter inside the ports that the characteriser expects
.subckt nor2_cell a b y VGND VNB VPB VPWR
X1 a b y VPWR nor2
.ends
