# Derate for the tests of block/timing.tcl, written with xor2tg_1 alone. Load limit 20 fF on each pass output.
set_timing_derate -late -cell_delay 2.218 [get_lib_cells {*/xor2tg_1}]
