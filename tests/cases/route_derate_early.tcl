# Derate for the tests of block/timing.tcl, written with xor2pn_1 derated early only. Load limit 20 fF.
set_timing_derate -late -cell_delay 2.218 [get_lib_cells {*/xor2tg_1}]
set_timing_derate -early -cell_delay 1.5 [get_lib_cells {*/xor2pn_1}]
