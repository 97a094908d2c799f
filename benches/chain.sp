* Chain of four pass XOR levels, every pass input driven by inv_1

* benches/chain.py sets the corner and the input ramp, adds a capacitor on each net y1 to y4 so that
* its load is the derate's load limit, and writes the cells' ports in the order of the extracted
* netlists; the two lines below name the order used here
* ports inv_1 A Y VGND VNB VPB VPWR
* ports xor2tg_1 a an b bn y VGND VNB VPB VPWR
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/inv_1.spice
.include build/extracted/xor2tg_1.spice
.temp 27
.param vdd=1.8 ramp=88.5548p

* supply and input
Vpwr vpwr 0 {vdd}
Vin in 0 PULSE(0 {vdd} 0.1n {ramp} {ramp} 4n 8.4n)

* level 1, b side as in the block: bn through one inv_1, b through a second; a held low
Xbn1 in bn1 0 0 vpwr vpwr inv_1
Xb1 bn1 b1 0 0 vpwr vpwr inv_1
Xx1 0 vpwr b1 bn1 y1 0 0 vpwr vpwr xor2tg_1

* level 2, a side as in the block: a from y directly, an through one inv_1; b held low by inv_1
Xan2 y1 an2 0 0 vpwr vpwr inv_1
Xhb2 vpwr hb2 0 0 vpwr vpwr inv_1
Xhbn2 0 hbn2 0 0 vpwr vpwr inv_1
Xx2 y1 an2 hb2 hbn2 y2 0 0 vpwr vpwr xor2tg_1

* level 3, b side; a held high
Xbn3 y2 bn3 0 0 vpwr vpwr inv_1
Xb3 bn3 b3 0 0 vpwr vpwr inv_1
Xx3 vpwr 0 b3 bn3 y3 0 0 vpwr vpwr xor2tg_1

* level 4, a side; b held high by inv_1
Xan4 y3 an4 0 0 vpwr vpwr inv_1
Xhb4 0 hb4 0 0 vpwr vpwr inv_1
Xhbn4 vpwr hbn4 0 0 vpwr vpwr inv_1
Xx4 y3 an4 hb4 hbn4 y4 0 0 vpwr vpwr xor2tg_1

* next inv_1 after the last level, into about one pass input
Xout y4 out 0 0 vpwr vpwr inv_1
Cout out 0 4f

.control
set num_threads=1
tran 1p 8.4n 0 2p
meas tran d_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 cross=1
meas tran d_fall trig v(in) val=0.9 fall=1 targ v(out) val=0.9 cross=2
meas tran v_rise find v(out) at=4.09n
meas tran v_fall find v(out) at=8.39n
.endc

.end
