* Pass XOR energy drawn through b and bn, and current at rest through its inputs

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* benches/input_energy.py sets the cell's netlist here and its name in every instance
.include build/extracted/xor2tg_1.spice
.temp 27
.param vdd=1.8 cload=10f edge=88.5548p

* wells, and a held low for the toggled copies
Vwell well 0 {vdd}
Va a 0 0
Van an 0 {vdd}

* b and bn on ideal sources, y loaded; b rises at 0.1 ns and falls at 2.2 ns
Vb b_load 0 PULSE(0 {vdd} 0.1n {edge} {edge} {2.1n-edge} 4.2n)
Vbn bn_load 0 PULSE({vdd} 0 0.1n {edge} {edge} {2.1n-edge} 4.2n)
Xload a an b_load bn_load y_load 0 0 well well xor2tg_1
Cload y_load 0 {cload}

* the same with y unloaded, for the cell's own charge
Vb0 b_bare 0 PULSE(0 {vdd} 0.1n {edge} {edge} {2.1n-edge} 4.2n)
Vbn0 bn_bare 0 PULSE({vdd} 0 0.1n {edge} {edge} {2.1n-edge} 4.2n)
Xbare a an b_bare bn_bare y_bare 0 0 well well xor2tg_1

* inputs held in each state, named by a then b, each on its own sources
Va00 a00 0 0
Van00 an00 0 {vdd}
Vb00 b00 0 0
Vbn00 bn00 0 {vdd}
Xrest00 a00 an00 b00 bn00 y00 0 0 well well xor2tg_1
Va01 a01 0 0
Van01 an01 0 {vdd}
Vb01 b01 0 {vdd}
Vbn01 bn01 0 0
Xrest01 a01 an01 b01 bn01 y01 0 0 well well xor2tg_1
Va10 a10 0 {vdd}
Van10 an10 0 0
Vb10 b10 0 0
Vbn10 bn10 0 {vdd}
Xrest10 a10 an10 b10 bn10 y10 0 0 well well xor2tg_1
Va11 a11 0 {vdd}
Van11 an11 0 0
Vb11 b11 0 {vdd}
Vbn11 bn11 0 0
Xrest11 a11 an11 b11 bn11 y11 0 0 well well xor2tg_1

.control
set num_threads=1

* current out of the inputs held high, at rest
op
let rest_00 = -(i(van00) + i(vbn00))
let rest_01 = -(i(van01) + i(vb01))
let rest_10 = -(i(va10) + i(vbn10))
let rest_11 = -(i(va11) + i(vb11))
print rest_00 rest_01 rest_10 rest_11

* charge out of b while it rises and out of bn while it rises
tran 1p 4.3n
meas tran q_b_load integ i(vb) from=0 to=2.2n
meas tran q_bn_load integ i(vbn) from=2.2n to=4.3n
meas tran q_b_bare integ i(vb0) from=0 to=2.2n
meas tran q_bn_bare integ i(vbn0) from=2.2n to=4.3n

* net energy of the ideal sources over the cycle
let p_load = -(v(b_load) * i(vb) + v(bn_load) * i(vbn))
let p_bare = -(v(b_bare) * i(vb0) + v(bn_bare) * i(vbn0))
meas tran e_source_load integ p_load from=0 to=4.3n
meas tran e_source_bare integ p_bare from=0 to=4.3n

* y before the first edge and at the end of each half cycle
meas tran y_start find v(y_load) at=0.09n
meas tran y_high find v(y_load) at=2.19n
meas tran y_bare_high find v(y_bare) at=2.19n
meas tran y_low find v(y_load) at=4.29n
.endc

.end
