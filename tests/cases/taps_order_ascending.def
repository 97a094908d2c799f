# taps_order_ascending: ROW_0 pitches 28.005 then 20.000 um, ROW_1 20.000 then 27.500 um, taps listed in ascending x
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 FS DO 130 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - TAP_7 tap_1 + PLACED ( 1380 4080 ) N ;
    - TAP_2 tap_1 + PLACED ( 29385 4080 ) N ;
    - TAP_5 tap_1 + PLACED ( 49385 4080 ) N ;
    - TAP_9 tap_1 + PLACED ( 1380 8160 ) FS ;
    - TAP_1 tap_1 + PLACED ( 21380 8160 ) FS ;
    - TAP_4 tap_1 + PLACED ( 48880 8160 ) FS ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
