* Chains of four pass XOR levels, every pass input driven by inv_1

* benches/chain.py sets the corner and the input ramp, adds a capacitor on each net y1 to y4 and py1 to
* py4 so that its load is the derate's load limit, and writes the cells' ports in the order of the
* extracted netlists; the port lines below name the order used here, and the chain lines each chain's
* pass cell and output
* ports inv_1 A Y VGND VNB VPB VPWR
* ports xor2tg_1 a an b bn y VGND VNB VPB VPWR
* ports xor2pn_1 a an b bn y VGND VNB VPB VPWR
* chain xor2tg_1 out
* chain xor2pn_1 pout
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/inv_1.spice
.include build/extracted/xor2tg_1.spice
.include build/extracted/xor2pn_1.spice
.temp 27
.param vdd=1.8 ramp=88.5548p

* supply and input; each edge has 8 ns, since the pn chain's slow edge takes about 3.4 ns at ss
Vpwr vpwr 0 {vdd}
Vin in 0 PULSE(0 {vdd} 0.1n {ramp} {ramp} 8n 16.4n)

* xor2tg_1 level 1, b side as in the block: bn through one inv_1, b through a second; a held low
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

* xor2pn_1 chain as the block's pn tree: each py is restored by one inv_1, which gives its complement,
* and a second, which gives its true polarity, and only these drive the next level
* level 1, b side: bn through one inv_1, b through a second; a held low
Xpbn1 in pbn1 0 0 vpwr vpwr inv_1
Xpb1 pbn1 pb1 0 0 vpwr vpwr inv_1
Xp1 0 vpwr pb1 pbn1 py1 0 0 vpwr vpwr xor2pn_1
Xpyn1 py1 pyn1 0 0 vpwr vpwr inv_1
Xpyt1 pyn1 pyt1 0 0 vpwr vpwr inv_1

* level 2, a side: a and an from the restored py1; b held low by inv_1
Xphb2 vpwr phb2 0 0 vpwr vpwr inv_1
Xphbn2 0 phbn2 0 0 vpwr vpwr inv_1
Xp2 pyt1 pyn1 phb2 phbn2 py2 0 0 vpwr vpwr xor2pn_1
Xpyn2 py2 pyn2 0 0 vpwr vpwr inv_1
Xpyt2 pyn2 pyt2 0 0 vpwr vpwr inv_1

* level 3, b side: b and bn from the restored py2; a held high
Xp3 vpwr 0 pyt2 pyn2 py3 0 0 vpwr vpwr xor2pn_1
Xpyn3 py3 pyn3 0 0 vpwr vpwr inv_1
Xpyt3 pyn3 pyt3 0 0 vpwr vpwr inv_1

* level 4, a side: a and an from the restored py3; b held high by inv_1
Xphb4 0 phb4 0 0 vpwr vpwr inv_1
Xphbn4 vpwr phbn4 0 0 vpwr vpwr inv_1
Xp4 pyt3 pyn3 phb4 phbn4 py4 0 0 vpwr vpwr xor2pn_1

* next inv_1 after the last level, into about one pass input
Xpout py4 pout 0 0 vpwr vpwr inv_1
Cpout pout 0 4f

.control
set num_threads=1
tran 1p 16.4n 0 2p
meas tran d_rise_out trig v(in) val=0.9 rise=1 targ v(out) val=0.9 cross=1
meas tran d_fall_out trig v(in) val=0.9 fall=1 targ v(out) val=0.9 cross=2
meas tran v_rise_out find v(out) at=8.09n
meas tran v_fall_out find v(out) at=16.39n
meas tran d_rise_pout trig v(in) val=0.9 rise=1 targ v(pout) val=0.9 cross=1
meas tran d_fall_pout trig v(in) val=0.9 fall=1 targ v(pout) val=0.9 cross=2
meas tran v_rise_pout find v(pout) at=8.09n
meas tran v_fall_pout find v(pout) at=16.39n
.endc

.end
