# Load limit 20 fF on each pass output.
# Derate case in the form of ovrail.derate with a line for each pass cell, the factors of the committed file.
# Worst point of xor2tg_1: ss, a arc, b low, y rise.
set_timing_derate -late -cell_delay 2.218 [get_lib_cells {*/xor2tg_1}]
# Worst point of xor2pn_1: ss, b arc, a low, y rise.
set_timing_derate -late -cell_delay 24.411 [get_lib_cells {*/xor2pn_1}]
