* pass input driver error, xor2tg_1 driven by inv_1

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/inv_1.spice
.include build/extracted/xor2tg_1.spice
.temp 27

* supply and ideal edges
Vpwr vpwr 0 1.8
Vin in 0 PULSE(1.8 0 0.2n 50p 50p 2n 4.4n)
Vinn inn 0 PULSE(0 1.8 0.2n 50p 50p 2n 4.4n)
Vsel sel 0 PULSE(0 1.8 0.2n 50p 50p 2n 4.4n)
Vseln seln 0 PULSE(1.8 0 0.2n 50p 50p 2n 4.4n)

* real b arc, inv_1 on b and bn, a low
Xdrive_b2 in b2 0 0 vpwr vpwr inv_1
Xdrive_bn2 inn bn2 0 0 vpwr vpwr inv_1
Xreal2 0 vpwr b2 bn2 y2 0 0 vpwr vpwr xor2tg_1
Cy2 y2 0 2f
Xdrive_b10 in b10 0 0 vpwr vpwr inv_1
Xdrive_bn10 inn bn10 0 0 vpwr vpwr inv_1
Xreal10 0 vpwr b10 bn10 y10 0 0 vpwr vpwr xor2tg_1
Cy10 y10 0 10f
Xdrive_b20 in b20 0 0 vpwr vpwr inv_1
Xdrive_bn20 inn bn20 0 0 vpwr vpwr inv_1
Xreal20 0 vpwr b20 bn20 y20 0 0 vpwr vpwr xor2tg_1
Cy20 y20 0 20f

* b pin charge from ideal ramps, y unloaded and at 10 fF
Vpin0 pin0 0 PULSE(0 1.8 0.2n 50p 50p 2n 4.4n)
Vpinn0 pinn0 0 PULSE(1.8 0 0.2n 50p 50p 2n 4.4n)
Xpin0 0 vpwr pin0 pinn0 pout0 0 0 vpwr vpwr xor2tg_1
Vpin10 pin10 0 PULSE(0 1.8 0.2n 50p 50p 2n 4.4n)
Vpinn10 pinn10 0 PULSE(1.8 0 0.2n 50p 50p 2n 4.4n)
Xpin10 0 vpwr pin10 pinn10 pout10 0 0 vpwr vpwr xor2tg_1
Cpout10 pout10 0 10f

* inv_1 into the b pin capacitance, set after the first run
Xsta_rise in sta_rise 0 0 vpwr vpwr inv_1
Csta_rise sta_rise 0 1f
Xsta_fall in sta_fall 0 0 vpwr vpwr inv_1
Csta_fall sta_fall 0 1f

* inv_1 into plain capacitors
Xplain10 in plain10 0 0 vpwr vpwr inv_1
Cplain10 plain10 0 10f
Xplain20 in plain20 0 0 vpwr vpwr inv_1
Cplain20 plain20 0 20f

* ideal b ramp at the inv_1 slew, set after the second run
Vramp ramp 0 PULSE(0 1.8 0.2n 50p 50p 2n 4.4n)
Vrampn rampn 0 PULSE(1.8 0 0.2n 50p 50p 2n 4.4n)
Xideal2 0 vpwr ramp rampn yi2 0 0 vpwr vpwr xor2tg_1
Cyi2 yi2 0 2f
Xideal10 0 vpwr ramp rampn yi10 0 0 vpwr vpwr xor2tg_1
Cyi10 yi10 0 10f
Xideal20 0 vpwr ramp rampn yi20 0 0 vpwr vpwr xor2tg_1
Cyi20 yi20 0 20f

* a arc, b held high and bn low by inv_1 or by the supply
Xhold_b10 0 hb10 0 0 vpwr vpwr inv_1
Xhold_bn10 vpwr hbn10 0 0 vpwr vpwr inv_1
Xheld10 sel seln hb10 hbn10 ya10 0 0 vpwr vpwr xor2tg_1
Cya10 ya10 0 10f
Xfixed10 sel seln vpwr 0 yf10 0 0 vpwr vpwr xor2tg_1
Cyf10 yf10 0 10f

.control
set num_threads=1

* measure b pin capacitance as charge over swing
tran 1p 4.4n 0 2p
meas tran q_rise integ i(vpin0) from=0.1n to=2.2n
meas tran q_fall integ i(vpin0) from=2.2n to=4.4n
meas tran q10_rise integ i(vpin10) from=0.1n to=2.2n
meas tran q10_fall integ i(vpin10) from=2.2n to=4.4n
let cb_rise = -q_rise / 1.8
let cb_fall = q_fall / 1.8
let cb10_rise = -q10_rise / 1.8
let cb10_fall = q10_fall / 1.8
print cb_rise cb_fall cb10_rise cb10_fall
alter csta_rise = $&cb_rise
alter csta_fall = $&cb_fall

* measure inv_1 into b pin capacitance, plain capacitors and the real circuit
tran 1p 4.4n 0 2p
meas tran tinv_rise trig v(in) val=0.9 fall=1 targ v(sta_rise) val=0.9 rise=1
meas tran tinv_fall trig v(in) val=0.9 rise=1 targ v(sta_fall) val=0.9 fall=1
meas tran sinv_rise trig v(sta_rise) val=0.36 rise=1 targ v(sta_rise) val=1.44 rise=1
meas tran sinv_fall trig v(sta_fall) val=1.44 fall=1 targ v(sta_fall) val=0.36 fall=1
meas tran tplain10_rise trig v(in) val=0.9 fall=1 targ v(plain10) val=0.9 rise=1
meas tran tplain10_fall trig v(in) val=0.9 rise=1 targ v(plain10) val=0.9 fall=1
meas tran tplain20_rise trig v(in) val=0.9 fall=1 targ v(plain20) val=0.9 rise=1
meas tran tplain20_fall trig v(in) val=0.9 rise=1 targ v(plain20) val=0.9 fall=1
meas tran treal2_rise trig v(in) val=0.9 fall=1 targ v(y2) val=0.9 rise=1
meas tran treal2_fall trig v(in) val=0.9 rise=1 targ v(y2) val=0.9 fall=1
meas tran treal10_rise trig v(in) val=0.9 fall=1 targ v(y10) val=0.9 rise=1
meas tran treal10_fall trig v(in) val=0.9 rise=1 targ v(y10) val=0.9 fall=1
meas tran treal20_rise trig v(in) val=0.9 fall=1 targ v(y20) val=0.9 rise=1
meas tran treal20_fall trig v(in) val=0.9 rise=1 targ v(y20) val=0.9 fall=1
meas tran sb10_rise trig v(b10) val=0.36 rise=1 targ v(b10) val=1.44 rise=1
meas tran sb10_fall trig v(b10) val=1.44 fall=1 targ v(b10) val=0.36 fall=1
meas tran theld10_fall trig v(sel) val=0.9 rise=1 targ v(ya10) val=0.9 fall=1
meas tran theld10_rise trig v(sel) val=0.9 fall=1 targ v(ya10) val=0.9 rise=1
meas tran tfixed10_fall trig v(sel) val=0.9 rise=1 targ v(yf10) val=0.9 fall=1
meas tran tfixed10_rise trig v(sel) val=0.9 fall=1 targ v(yf10) val=0.9 rise=1

* set the ideal ramp to the inv_1 slew, 20-80 % being 0.6 of the full edge
let ramp_rise = sinv_rise / 0.6
let ramp_fall = sinv_fall / 0.6
alter @vramp[pulse] = [ 0 1.8 0.2n $&ramp_rise $&ramp_fall 2n 4.4n ]
alter @vrampn[pulse] = [ 1.8 0 0.2n $&ramp_rise $&ramp_fall 2n 4.4n ]

* measure xor2tg_1 from the ideal ramp
tran 1p 4.4n 0 2p
meas tran sramp_rise trig v(ramp) val=0.36 rise=1 targ v(ramp) val=1.44 rise=1
meas tran sramp_fall trig v(ramp) val=1.44 fall=1 targ v(ramp) val=0.36 fall=1
meas tran txor2_rise trig v(ramp) val=0.9 rise=1 targ v(yi2) val=0.9 rise=1
meas tran txor2_fall trig v(ramp) val=0.9 fall=1 targ v(yi2) val=0.9 fall=1
meas tran txor10_rise trig v(ramp) val=0.9 rise=1 targ v(yi10) val=0.9 rise=1
meas tran txor10_fall trig v(ramp) val=0.9 fall=1 targ v(yi10) val=0.9 fall=1
meas tran txor20_rise trig v(ramp) val=0.9 rise=1 targ v(yi20) val=0.9 rise=1
meas tran txor20_fall trig v(ramp) val=0.9 fall=1 targ v(yi20) val=0.9 fall=1
.endc

.end
