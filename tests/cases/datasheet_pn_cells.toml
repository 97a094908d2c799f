# The reduced-swing baseline for the datasheet tests, as cells/cells.toml lists it

[xor2pn_1]
generator = "gdstk"
kit_cell = "sky130_fd_sc_hd__xor2_1"
inputs = ["a", "an", "b", "bn"]
outputs = ["y"]
functions = { y = "(!a&an&b) | (a&!an&bn)" }
pairs = { an = "a", bn = "b" }
pass_inputs = ["b", "bn"]
loads_pf = [0.0005, 0.0011574, 0.0026791, 0.0062014, 0.0143547, 0.0332277, 0.0769143]
library = "pn"
thresholds = { input = 0.3, output = 0.3, slew = [0.1, 0.45] }
high_level = 0.5
