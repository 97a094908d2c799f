# Derate case: only an early derate for xor2tg_1, which is not the late derate a sheet states.
set_timing_derate -early -cell_delay 0.95 [get_lib_cells */xor2tg_1]
