* conb_1 outputs under load and after a disturbance

* rails
Vpwr vpwr 0 {vdd}

* outputs at rest, 1 uA drawn out of HI and fed into LO
Xrest hi_rest lo_rest 0 0 vpwr vpwr conb_1
Ihi hi_rest 0 1u
Ilo 0 lo_rest 1u

* 1.8 V steps with 50 ps edges through 20 fF, falling onto HI and rising onto LO
Vfall fall 0 PWL(0 1.8 1n 1.8 1.05n 0)
Chit_hi fall hi_hit 20f
Xhit_hi hi_hit lo_idle 0 0 vpwr vpwr conb_1
Vrise rise 0 PWL(0 0 1n 0 1.05n 1.8)
Chit_lo rise lo_hit 20f
Xhit_lo hi_idle lo_hit 0 0 vpwr vpwr conb_1

* edges of the 50 mV band around each rail
.csparam hi_band = {vdd - 0.05}
.csparam lo_band = 0.05

.control
* measure the outputs at rest
op
let hi = v(hi_rest)
let lo = v(lo_rest)
print hi lo

* measure each return into its band from the middle of the step
tran 1p 21n
meas tran hi_return trig v(fall) val=0.9 fall=1 targ v(hi_hit) val=$&hi_band rise=last
meas tran lo_return trig v(rise) val=0.9 rise=1 targ v(lo_hit) val=$&lo_band fall=last

* take the slower return, in ns
let recover = 1e9 * (hi_return + lo_return + abs(hi_return - lo_return)) / 2
print recover
.endc

.end
