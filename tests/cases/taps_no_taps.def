# taps_no_taps: a COMPONENTS section that holds no tap_1
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - u1 inv_1 + PLACED ( 1380 4080 ) N ;
    - u2 fill_1 + PLACED ( 2300 4080 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
