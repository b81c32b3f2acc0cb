# bf33_mutex2_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_mutex2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_mutex2_1 0 0 ;
  SIZE 11.040 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.760 1.900 6.585 2.060 ;
        RECT 6.375 1.900 6.585 2.190 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 1.900 5.190 2.060 ;
        RECT 4.455 1.900 4.665 2.190 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.340 1.900 10.905 2.060 ;
        RECT 10.565 0.430 10.725 2.060 ;
        RECT 10.565 1.900 10.725 5.660 ;
        RECT 10.695 1.900 10.905 2.190 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.900 0.700 2.060 ;
        RECT 0.225 0.430 0.385 2.060 ;
        RECT 0.225 1.900 0.385 5.660 ;
        RECT 0.135 1.900 0.345 2.190 ;
    END
  END G2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 11.040 6.520 ;
        RECT 1.055 3.700 1.215 6.300 ;
        RECT 3.735 4.710 3.895 6.300 ;
        RECT 5.395 4.710 5.555 6.300 ;
        RECT 7.055 4.710 7.215 6.300 ;
        RECT 9.735 3.700 9.895 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.040 0.220 ;
        RECT 1.055 0.000 1.215 1.370 ;
        RECT 3.225 0.000 3.385 1.370 ;
        RECT 5.395 0.000 5.555 1.370 ;
        RECT 7.565 0.000 7.725 1.370 ;
        RECT 9.735 0.000 9.895 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.590 1.550 2.045 1.710 ;
        RECT 2.760 1.550 6.850 1.710 ;
        RECT 7.055 1.550 8.190 1.710 ;
        RECT 8.905 1.550 10.360 1.710 ;
        RECT 1.420 1.900 2.555 2.060 ;
        RECT 8.395 1.900 9.530 2.060 ;
        RECT 4.100 2.370 8.190 2.530 ;
        RECT 2.760 2.710 4.725 2.870 ;
        RECT 0.590 3.050 2.045 3.210 ;
        RECT 3.225 3.050 4.360 3.210 ;
        RECT 6.590 3.050 7.725 3.210 ;
        RECT 8.905 3.050 10.360 3.210 ;
        RECT 1.885 0.430 2.045 1.710 ;
        RECT 2.395 0.430 2.555 2.060 ;
        RECT 3.735 0.430 3.895 1.710 ;
        RECT 7.055 0.430 7.215 1.710 ;
        RECT 8.395 0.430 8.555 2.060 ;
        RECT 8.905 0.430 9.065 1.710 ;
        RECT 1.885 3.050 2.045 5.660 ;
        RECT 2.395 1.900 2.555 5.650 ;
        RECT 3.225 3.050 3.385 5.650 ;
        RECT 4.565 2.710 4.725 5.650 ;
        RECT 6.225 2.370 6.385 5.650 ;
        RECT 7.565 3.050 7.725 5.650 ;
        RECT 8.395 1.900 8.555 5.650 ;
        RECT 8.905 3.050 9.065 5.660 ;
  END
END bf33_mutex2_1

END LIBRARY
