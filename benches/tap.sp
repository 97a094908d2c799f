* tap_1 leakage between the rails

* The extracted tap_1 contains no diode. Magic does not extract the junction between the n-well
* and the substrate, and the netlist holds a single capacitor between VGND and VPWR, so this
* figure reads no current and does not measure the leakage of the well junction.
* The extracted VNB and VPB ports are joined to nothing, so the deck ties them to the rails as a
* row would.

* rails and wells
Vpwr vpwr 0 {vdd}
Xtap 0 0 vpwr vpwr tap_1

.control
* measure the supply current at rest
op
let leak = 0 - 1e9 * i(vpwr)
print leak
.endc

.end
