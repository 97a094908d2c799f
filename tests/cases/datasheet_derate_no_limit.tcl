# Derate case: a late cell-delay derate for xor2tg_1 with no load limit stated beside it.
set_timing_derate -late -cell_delay 1.42 [get_lib_cells {*/xor2tg_1}]
