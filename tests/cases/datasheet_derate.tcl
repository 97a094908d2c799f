# Derate case: a load limit of 20 fF, a late cell-delay derate for xor2tg_1 on each edge, and one for another
# cell that must be left out.
# Load limit 20 fF on each pass output.
set_timing_derate -late -cell_delay -rise 1.42 [get_lib_cells {*/xor2tg_1}]
set_timing_derate -late -cell_delay -fall 1.17 [get_lib_cells {*/xor2tg_1}]
set_timing_derate -late -cell_delay 1.05 [get_lib_cells {*/xor2tg_10}]
