# taps_sections: the rows of taps_pitch_at_limit among the other sections of a routed DEF, with a net named ROW
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
PROPERTYDEFINITIONS
    COMPONENTPIN text STRING ;
    DESIGN note STRING "ROW 1 ; COMPONENTS" ;
END PROPERTYDEFINITIONS
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 64400 16320 ) ;
ROW ROW_0 ovrail12t 1380 4080 N DO 130 BY 1 STEP 460 0 ;
ROW ROW_1 ovrail12t 1380 8160 FS DO 130 BY 1 STEP 460 0 ;
TRACKS X 230 DO 140 STEP 460 LAYER li1 ;
GCELLGRID X 0 DO 9 STEP 6900 ;
VIAS 1 ;
    - via_a + VIARULE M1M2_PR + CUTSIZE 150 150 + LAYERS met1 via met2 + CUTSPACING 170 170 + ENCLOSURE 85 165 55 85 ;
END VIAS
COMPONENTS 7 ;
    - TAP_0_0 tap_1 + SOURCE DIST + FIXED ( 1380 4080 ) N ;
    # a comment line among the components
    - TAP_0_1 tap_1 + SOURCE DIST + FIXED ( 29380 4080 ) N ;
    - TAP_0_2 tap_1
      + SOURCE DIST
      + FIXED ( 57380 4080 ) N ;
    - TAP_1_0 tap_1 + SOURCE DIST + FIXED ( 15380 8160 ) FS ;
    - TAP_1_1 tap_1 + SOURCE DIST + FIXED ( 43380 8160 ) FS ;
    - u1 inv_1 + PLACED ( 20000 4080 ) N ;
    - u2 fill_1 + UNPLACED ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -140 ) ( 140 140 )
        + PLACED ( 20240 230 ) N ;
    - ROW + NET ROW + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -140 ) ( 140 140 )
        + PLACED ( 21160 230 ) N ;
END PINS
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 1380 4080 ) ( 61180 4080 ) ;
END SPECIALNETS
NETS 2 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 20240 230 ) ( * 5000 ) via_a ;
    - ROW ( PIN ROW ) ( u1 Y ) + USE SIGNAL
      + ROUTED met2 ( 21160 230 ) ( * 5000 ) ;
END NETS
END DESIGN
