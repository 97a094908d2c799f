# Derate case: a load limit of 20 fF, a late cell-delay derate for xor2tg_1 and one for xor2pn_1.
# Load limit 20 fF on each pass output.
set_timing_derate -late -cell_delay 2.218 [get_lib_cells {*/xor2tg_1}]
set_timing_derate -late -cell_delay 24.411 [get_lib_cells {*/xor2pn_1}]
