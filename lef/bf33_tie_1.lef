# bf33_tie_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_tie_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_tie_1 0 0 ;
  SIZE 1.440 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.050 0.385 5.120 ;
        RECT 0.135 2.050 0.850 2.340 ;
        RECT 0.135 2.050 0.345 2.340 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.930 1.215 2.980 ;
        RECT 0.590 2.690 1.305 2.980 ;
        RECT 1.095 2.690 1.305 2.980 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 1.440 6.520 ;
        RECT 1.055 3.160 1.215 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.225 0.000 0.385 1.870 ;
    END
  END VSS
END bf33_tie_1

END LIBRARY
