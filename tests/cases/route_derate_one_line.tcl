# Derate for the tests of block/timing.tcl, written with both pass cells on one line. Load limit 20 fF.
set_timing_derate -late -cell_delay 2.218 [get_lib_cells {*/xor2tg_1 */xor2pn_1}]
