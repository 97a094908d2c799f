# Test case of tests/test_kit_tree.py: the outlines of the kit's XOR and buffer, 7 and 4 sites of 0.46 by 2.72 um
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__xor2_1
  CLASS CORE ;
  SIZE 3.22 BY 2.72 ;
END sky130_fd_sc_hd__xor2_1
MACRO sky130_fd_sc_hd__buf_2
  CLASS CORE ;
  SIZE 1.84 BY 2.72 ;
END sky130_fd_sc_hd__buf_2
END LIBRARY
