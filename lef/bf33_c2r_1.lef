# bf33_c2r_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_c2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_c2r_1 0 0 ;
  SIZE 6.720 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.6200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.420 2.370 3.370 2.530 ;
        RECT 1.575 2.370 1.785 2.660 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.6200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.900 4.070 2.060 ;
        RECT 0.615 1.900 0.825 2.190 ;
    END
  END B
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.470 1.900 6.585 2.060 ;
        RECT 6.375 1.900 6.585 2.190 ;
    END
  END R
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.250 2.840 6.105 3.000 ;
        RECT 5.105 0.430 5.265 3.000 ;
        RECT 5.935 2.840 6.095 5.660 ;
        RECT 5.895 2.840 6.105 3.130 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 6.720 6.520 ;
        RECT 1.055 5.400 1.215 6.300 ;
        RECT 4.275 3.700 4.435 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 1.055 0.000 1.215 0.680 ;
        RECT 4.275 0.000 4.435 1.370 ;
        RECT 5.935 0.000 6.095 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.225 0.860 2.045 1.020 ;
        RECT 0.225 5.060 2.045 5.220 ;
        RECT 2.745 1.550 4.900 1.710 ;
        RECT 2.745 3.310 4.900 3.470 ;
        RECT 0.225 0.420 0.385 1.020 ;
        RECT 1.885 0.420 2.045 1.020 ;
        RECT 2.745 0.430 2.905 1.710 ;
        RECT 0.225 5.060 0.385 5.660 ;
        RECT 1.885 5.060 2.045 5.660 ;
        RECT 2.745 3.310 2.905 5.660 ;
  END
END bf33_c2r_1

END LIBRARY
