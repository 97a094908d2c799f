# taps_one_per_row: each row holds one tap, 23.000 um from either end
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48760 12240 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 FS DO 100 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - TAP_0_0 tap_1 + PLACED ( 24150 4080 ) N ;
    - TAP_1_0 tap_1 + PLACED ( 24150 8160 ) FS ;
END COMPONENTS
END DESIGN
