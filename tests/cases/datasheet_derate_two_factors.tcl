# Derate case: a line with two numbers, so its factor cannot be told.
set_timing_derate -late -cell_delay 1.42 1.17 [get_lib_cells */xor2tg_1]
