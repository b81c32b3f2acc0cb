# bf33_fill_2: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN bf33_fill_2 0 0 ;
  SIZE 0.960 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 0.960 6.520 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END bf33_fill_2

END LIBRARY
