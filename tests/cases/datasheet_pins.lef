# Two macros for the datasheet's pin reader. pair_1 has an input on li1, an output on li1 and met1, and a ground
# pin on met1; other_1 has a pin of the same name that must not be read with pair_1.
VERSION 5.7 ;
MACRO other_1
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.100 0.100 ;
    END
  END A
END other_1
MACRO pair_1
  CLASS CORE ;
  SIZE 0.920 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.530 0.315 2.380 ;
        RECT 0.145 2.380 0.560 2.500 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.530 0.770 2.380 ;
      LAYER met1 ;
        RECT 0.600 1.530 0.770 2.380 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
END pair_1
END LIBRARY
