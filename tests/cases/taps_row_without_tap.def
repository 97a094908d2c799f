# taps_row_without_tap: ROW_1 holds no tap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 FS DO 130 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - TAP_0_0 tap_1 + PLACED ( 1380 4080 ) N ;
    - TAP_0_1 tap_1 + PLACED ( 29380 4080 ) N ;
    - TAP_0_2 tap_1 + PLACED ( 57380 4080 ) N ;
    - u1 inv_1 + PLACED ( 1380 8160 ) FS ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
