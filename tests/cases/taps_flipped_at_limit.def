# taps_flipped_at_limit: flipped taps in a flipped row and an upright row, 28.000 um apart
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 FS DO 130 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 N DO 130 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - TAP_0_0 tap_1 + FIXED ( 1380 4080 ) S ;
    - TAP_0_1 tap_1 + FIXED ( 29380 4080 ) FS ;
    - TAP_0_2 tap_1 + FIXED ( 57380 4080 ) S ;
    - TAP_1_0 tap_1 + FIXED ( 15380 8160 ) FN ;
    - TAP_1_1 tap_1 + FIXED ( 43380 8160 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
