* XOR study bench

* Each rival stands in five places, each on a supply of its own with its own receiving inverter:
* four with its inputs held in one row, and one with b and bn switching while a is low.
* A second switching copy has b and bn driven by inv_1. The rivals share the switching edges.

.subckt receiver in out pwr
XMn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp out in pwr pwr sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* held inputs
Vhi hi 0 {vdd}

* xor2tg_1 at rest in each row, a and b from the rails
Vtg00 tg00_pwr 0 {vdd}
Xtg00 0 hi 0 hi tg00_y 0 0 tg00_pwr tg00_pwr xor2tg_1
Xtg00_rx tg00_y tg00_out tg00_pwr receiver
Vtg01 tg01_pwr 0 {vdd}
Xtg01 0 hi hi 0 tg01_y 0 0 tg01_pwr tg01_pwr xor2tg_1
Xtg01_rx tg01_y tg01_out tg01_pwr receiver
Vtg10 tg10_pwr 0 {vdd}
Xtg10 hi 0 0 hi tg10_y 0 0 tg10_pwr tg10_pwr xor2tg_1
Xtg10_rx tg10_y tg10_out tg10_pwr receiver
Vtg11 tg11_pwr 0 {vdd}
Xtg11 hi 0 hi 0 tg11_y 0 0 tg11_pwr tg11_pwr xor2tg_1
Xtg11_rx tg11_y tg11_out tg11_pwr receiver

* xor2tg_1 with a low: b and bn switch with 50 ps edges
Vtg_pwr tg_pwr 0 {vdd}
Vtg_b tg_b 0 PULSE(0 {vdd} 1.2n 50p 50p 2n 4.2n)
Vtg_bn tg_bn 0 PULSE({vdd} 0 1.2n 50p 50p 2n 4.2n)
Xtg 0 hi tg_b tg_bn tg_y 0 0 tg_pwr tg_pwr xor2tg_1
Xtg_rx tg_y tg_out tg_pwr receiver

* the same with inv_1 driving b and bn from the same edges
Vtgd_pwr tgd_pwr 0 {vdd}
Xtgd_db tg_bn tgd_b 0 0 tgd_pwr tgd_pwr inv_1
Xtgd_dbn tg_b tgd_bn 0 0 tgd_pwr tgd_pwr inv_1
Xtgd 0 hi tgd_b tgd_bn tgd_y 0 0 tgd_pwr tgd_pwr xor2tg_1
Xtgd_rx tgd_y tgd_out tgd_pwr receiver

* xor2pn_1 at rest in each row
Vpn00 pn00_pwr 0 {vdd}
Xpn00 0 hi 0 hi pn00_y 0 0 pn00_pwr pn00_pwr xor2pn_1
Xpn00_rx pn00_y pn00_out pn00_pwr receiver
Vpn01 pn01_pwr 0 {vdd}
Xpn01 0 hi hi 0 pn01_y 0 0 pn01_pwr pn01_pwr xor2pn_1
Xpn01_rx pn01_y pn01_out pn01_pwr receiver
Vpn10 pn10_pwr 0 {vdd}
Xpn10 hi 0 0 hi pn10_y 0 0 pn10_pwr pn10_pwr xor2pn_1
Xpn10_rx pn10_y pn10_out pn10_pwr receiver
Vpn11 pn11_pwr 0 {vdd}
Xpn11 hi 0 hi 0 pn11_y 0 0 pn11_pwr pn11_pwr xor2pn_1
Xpn11_rx pn11_y pn11_out pn11_pwr receiver

* xor2pn_1 with a low, on the edges of xor2tg_1
Vpn_pwr pn_pwr 0 {vdd}
Xpn 0 hi tg_b tg_bn pn_y 0 0 pn_pwr pn_pwr xor2pn_1
Xpn_rx pn_y pn_out pn_pwr receiver

* the same with inv_1 driving b and bn
Vpnd_pwr pnd_pwr 0 {vdd}
Xpnd_db tg_bn pnd_b 0 0 pnd_pwr pnd_pwr inv_1
Xpnd_dbn tg_b pnd_bn 0 0 pnd_pwr pnd_pwr inv_1
Xpnd 0 hi pnd_b pnd_bn pnd_y 0 0 pnd_pwr pnd_pwr xor2pn_1
Xpnd_rx pnd_y pnd_out pnd_pwr receiver

* xor2s_1 at rest in each row
Vs00 s00_pwr 0 {vdd}
Xs00 0 hi 0 hi s00_y 0 0 s00_pwr s00_pwr xor2s_1
Xs00_rx s00_y s00_out s00_pwr receiver
Vs01 s01_pwr 0 {vdd}
Xs01 0 hi hi 0 s01_y 0 0 s01_pwr s01_pwr xor2s_1
Xs01_rx s01_y s01_out s01_pwr receiver
Vs10 s10_pwr 0 {vdd}
Xs10 hi 0 0 hi s10_y 0 0 s10_pwr s10_pwr xor2s_1
Xs10_rx s10_y s10_out s10_pwr receiver
Vs11 s11_pwr 0 {vdd}
Xs11 hi 0 hi 0 s11_y 0 0 s11_pwr s11_pwr xor2s_1
Xs11_rx s11_y s11_out s11_pwr receiver

* xor2s_1 with a low, on the edges of xor2tg_1
Vs_pwr s_pwr 0 {vdd}
Xs 0 hi tg_b tg_bn s_y 0 0 s_pwr s_pwr xor2s_1
Xs_rx s_y s_out s_pwr receiver

* the same with inv_1 driving b and bn
Vsd_pwr sd_pwr 0 {vdd}
Xsd_db tg_bn sd_b 0 0 sd_pwr sd_pwr inv_1
Xsd_dbn tg_b sd_bn 0 0 sd_pwr sd_pwr inv_1
Xsd 0 hi sd_b sd_bn sd_y 0 0 sd_pwr sd_pwr xor2s_1
Xsd_rx sd_y sd_out sd_pwr receiver

.control
* run from the operating point; the rows are read at rest 1 ns after the start
tran 1p 5.4n
meas tran tg_y00 find v(tg00_y) at=1n
meas tran tg_y01 find v(tg01_y) at=1n
meas tran tg_y10 find v(tg10_y) at=1n
meas tran tg_y11 find v(tg11_y) at=1n

* take the largest supply current at rest over the four rows, in nA
meas tran tg_i00 find i(vtg00) at=1n
meas tran tg_i01 find i(vtg01) at=1n
meas tran tg_i10 find i(vtg10) at=1n
meas tran tg_i11 find i(vtg11) at=1n
let tg_first = (abs(tg_i00) + abs(tg_i01) + abs(abs(tg_i00) - abs(tg_i01))) / 2
let tg_second = (abs(tg_i10) + abs(tg_i11) + abs(abs(tg_i10) - abs(tg_i11))) / 2
let tg_rest = 1e9 * (tg_first + tg_second + abs(tg_first - tg_second)) / 2
print tg_rest

* measure the b-to-y delay at 0.9 V on both edges, in ps, and take the slower
meas tran tg_rise trig v(tg_b) val=0.9 rise=1 targ v(tg_y) val=0.9 rise=1
meas tran tg_fall trig v(tg_b) val=0.9 fall=1 targ v(tg_y) val=0.9 fall=1
let tg_delay = 1e12 * (tg_rise + tg_fall + abs(tg_rise - tg_fall)) / 2
print tg_delay

* the same from the b that inv_1 drives
meas tran tgd_rise trig v(tgd_b) val=0.9 rise=1 targ v(tgd_y) val=0.9 rise=1
meas tran tgd_fall trig v(tgd_b) val=0.9 fall=1 targ v(tgd_y) val=0.9 fall=1
let tg_driven = 1e12 * (tgd_rise + tgd_fall + abs(tgd_rise - tgd_fall)) / 2
print tg_driven

* xor2pn_1: the same rows
meas tran pn_y00 find v(pn00_y) at=1n
meas tran pn_y01 find v(pn01_y) at=1n
meas tran pn_y10 find v(pn10_y) at=1n
meas tran pn_y11 find v(pn11_y) at=1n
meas tran pn_i00 find i(vpn00) at=1n
meas tran pn_i01 find i(vpn01) at=1n
meas tran pn_i10 find i(vpn10) at=1n
meas tran pn_i11 find i(vpn11) at=1n
let pn_first = (abs(pn_i00) + abs(pn_i01) + abs(abs(pn_i00) - abs(pn_i01))) / 2
let pn_second = (abs(pn_i10) + abs(pn_i11) + abs(abs(pn_i10) - abs(pn_i11))) / 2
let pn_rest = 1e9 * (pn_first + pn_second + abs(pn_first - pn_second)) / 2
print pn_rest
meas tran pn_rise trig v(tg_b) val=0.9 rise=1 targ v(pn_y) val=0.9 rise=1
meas tran pn_fall trig v(tg_b) val=0.9 fall=1 targ v(pn_y) val=0.9 fall=1
let pn_delay = 1e12 * (pn_rise + pn_fall + abs(pn_rise - pn_fall)) / 2
print pn_delay
meas tran pnd_rise trig v(pnd_b) val=0.9 rise=1 targ v(pnd_y) val=0.9 rise=1
meas tran pnd_fall trig v(pnd_b) val=0.9 fall=1 targ v(pnd_y) val=0.9 fall=1
let pn_driven = 1e12 * (pnd_rise + pnd_fall + abs(pnd_rise - pnd_fall)) / 2
print pn_driven

* y 1.8 ns after b starts to rise at 1.2 ns, well short of the level at rest
meas tran pn_switch find v(pn_y) at=3n

* xor2s_1: the same rows
meas tran s_y00 find v(s00_y) at=1n
meas tran s_y01 find v(s01_y) at=1n
meas tran s_y10 find v(s10_y) at=1n
meas tran s_y11 find v(s11_y) at=1n
meas tran s_i00 find i(vs00) at=1n
meas tran s_i01 find i(vs01) at=1n
meas tran s_i10 find i(vs10) at=1n
meas tran s_i11 find i(vs11) at=1n
let s_first = (abs(s_i00) + abs(s_i01) + abs(abs(s_i00) - abs(s_i01))) / 2
let s_second = (abs(s_i10) + abs(s_i11) + abs(abs(s_i10) - abs(s_i11))) / 2
let s_rest = 1e9 * (s_first + s_second + abs(s_first - s_second)) / 2
print s_rest
meas tran s_rise trig v(tg_b) val=0.9 rise=1 targ v(s_y) val=0.9 rise=1
meas tran s_fall trig v(tg_b) val=0.9 fall=1 targ v(s_y) val=0.9 fall=1
let s_delay = 1e12 * (s_rise + s_fall + abs(s_rise - s_fall)) / 2
print s_delay
meas tran sd_rise trig v(sd_b) val=0.9 rise=1 targ v(sd_y) val=0.9 rise=1
meas tran sd_fall trig v(sd_b) val=0.9 fall=1 targ v(sd_y) val=0.9 fall=1
let s_driven = 1e12 * (sd_rise + sd_fall + abs(sd_rise - sd_fall)) / 2
print s_driven
.endc

.end
