* three wiring capacitors on y, whose sum is 0.25 + 0.125 + 0.5 = 0.875 fF
.subckt probe a y VGND
X0 y a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 VGND y 2.5e-16
Cw1 a y 1.25e-16
Cw2 y VGND 5e-16
Cw3 a VGND 7e-16
.ends probe
