# bf33_fill_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN bf33_fill_1 0 0 ;
  SIZE 0.480 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 0.480 6.520 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END bf33_fill_1

END LIBRARY
