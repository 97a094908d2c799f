# taps_no_rows: taps but no ROW statements
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
COMPONENTS 2 ;
    - TAP_0_0 tap_1 + PLACED ( 1380 4080 ) N ;
    - TAP_0_1 tap_1 + PLACED ( 29380 4080 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
