# Derate for the tests of block/timing.tcl, written with a cell whose name ends like xor2pn_1. Load limit 20 fF.
set_timing_derate -late -cell_delay 2.218 [get_lib_cells {*/xor2tg_1}]
set_timing_derate -late -cell_delay 1.5 [get_lib_cells {*/big_xor2pn_1}]
