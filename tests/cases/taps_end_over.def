# taps_end_over: the left end of ROW_0 and the right ends of ROW_1 and ROW_2 lie 28.005 um from a tap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 FS DO 130 BY 1 STEP 460 0 ;
ROW ROW_2 ovrail12t 1380 12240 N DO 100 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - TAP_0_0 tap_1 + PLACED ( 29155 4080 ) N ;
    - TAP_0_1 tap_1 + PLACED ( 49770 4080 ) N ;
    - TAP_1_0 tap_1 + PLACED ( 9770 8160 ) FS ;
    - TAP_1_1 tap_1 + PLACED ( 32945 8160 ) FS ;
    - TAP_2_0 tap_1 + PLACED ( 19145 12240 ) N ;
    - u1 inv_1 + PLACED ( 2000 4080 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
