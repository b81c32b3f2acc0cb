# bf33_buf_4: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_buf_4 0 0 ;
  SIZE 4.800 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.900 1.155 2.060 ;
        RECT 0.615 1.900 0.825 2.190 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.2800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 2.710 3.705 2.870 ;
        RECT 1.885 0.430 2.045 2.870 ;
        RECT 3.545 0.430 3.705 2.870 ;
        RECT 1.885 2.710 2.045 5.660 ;
        RECT 3.545 2.710 3.705 5.660 ;
        RECT 2.535 2.710 2.745 3.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 4.800 6.520 ;
        RECT 1.055 3.700 1.215 6.300 ;
        RECT 2.715 3.700 2.875 6.300 ;
        RECT 4.375 3.700 4.535 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 1.055 0.000 1.215 1.370 ;
        RECT 2.715 0.000 2.875 1.370 ;
        RECT 4.375 0.000 4.535 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.225 2.370 1.680 2.530 ;
        RECT 0.225 0.430 0.385 2.530 ;
        RECT 0.225 2.370 0.385 5.660 ;
  END
END bf33_buf_4

END LIBRARY
