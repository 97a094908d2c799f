# taps_off_row: TAP_0_2 stands at y 6.000 um, where no row is
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - TAP_0_0 tap_1 + PLACED ( 1380 4080 ) N ;
    - TAP_0_1 tap_1 + PLACED ( 29380 4080 ) N ;
    - TAP_0_2 tap_1 + PLACED ( 57380 6000 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
