# bf33_inv_1 with no END of its MACRO
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_inv_1 0 0 ;
  SIZE 1.440 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 2.050 0.870 2.980 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.930 1.215 5.120 ;
        RECT 1.055 2.050 1.305 2.980 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 1.440 6.520 ;
        RECT 0.225 3.160 0.385 6.300 ;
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

END LIBRARY
