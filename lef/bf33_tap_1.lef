# bf33_tap_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN bf33_tap_1 0 0 ;
  SIZE 1.920 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 1.920 6.520 ;
        RECT 0.620 5.200 1.300 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.270 0.000 1.650 0.620 ;
    END
  END VSS
END bf33_tap_1

END LIBRARY
