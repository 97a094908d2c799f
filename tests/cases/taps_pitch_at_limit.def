# taps_pitch_at_limit: the taps of ROW_0 and ROW_1 stand exactly 28.000 um apart, which the rule allows
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 FS DO 130 BY 1 STEP 460 0 ;
COMPONENTS 7 ;
    - TAP_0_0 tap_1 + SOURCE DIST + PLACED ( 1380 4080 ) N ;
    - TAP_0_1 tap_1 + SOURCE DIST + PLACED ( 29380 4080 ) N ;
    - TAP_0_2 tap_1 + SOURCE DIST + PLACED ( 57380 4080 ) N ;
    - TAP_1_0 tap_1 + SOURCE DIST + PLACED ( 15380 8160 ) FS ;
    - TAP_1_1 tap_1 + SOURCE DIST + PLACED ( 43380 8160 ) FS ;
    - u1 inv_1 + PLACED ( 20000 4080 ) N ;
    - u2 fill_1 + PLACED ( 20000 8160 ) FS ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
