# bf33_buf_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_buf_1 0 0 ;
  SIZE 2.400 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.900 1.155 2.060 ;
        RECT 0.615 1.900 0.825 2.190 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.700 2.710 2.265 2.870 ;
        RECT 1.915 0.430 2.075 2.870 ;
        RECT 1.915 2.710 2.075 5.660 ;
        RECT 2.055 2.710 2.265 3.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 2.400 6.520 ;
        RECT 1.085 3.700 1.245 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 1.085 0.000 1.245 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.225 2.370 1.710 2.530 ;
        RECT 0.225 0.520 0.385 2.530 ;
        RECT 0.225 2.370 0.385 5.650 ;
  END
END bf33_buf_1

END LIBRARY
