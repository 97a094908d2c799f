* XOR study bench

* Each rival stands in five places, each on a supply of its own with its own receiving inverter:
* four with its inputs held in one row, and one with b and bn switching while a is low.
* A second switching copy has b and bn driven by inv_1.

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
.endc

.end
