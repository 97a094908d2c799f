# Sizes of the tree cells for the tests of the block's tree figures, written for the tests
VERSION 5.7 ;
MACRO xor2tg_1
  CLASS CORE ;
  SIZE 1.840 BY 4.080 ;
END xor2tg_1
MACRO xor2pn_1
  CLASS CORE ;
  SIZE 3.220 BY 4.080 ;
END xor2pn_1
MACRO xor2s_1
  CLASS CORE ;
  SIZE 2.300 BY 4.080 ;
END xor2s_1
MACRO inv_1
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
END inv_1
MACRO buf_2
  CLASS CORE ;
  SIZE 1.840 BY 4.080 ;
END buf_2
END LIBRARY
