# bf33_faoi21_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_faoi21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_faoi21_1 0 0 ;
  SIZE 4.320 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.5750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.780 0.850 2.940 ;
        RECT 0.135 2.780 0.345 3.070 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.5750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.780 1.680 2.940 ;
        RECT 1.095 2.780 1.305 3.070 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.5750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.945 2.780 2.510 2.940 ;
        RECT 2.055 2.780 2.265 3.070 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.080 2.780 3.705 2.940 ;
        RECT 3.495 2.780 3.705 3.070 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.715 2.310 4.185 2.470 ;
        RECT 3.545 0.510 3.705 2.470 ;
        RECT 2.715 2.310 2.875 5.660 ;
        RECT 3.975 2.310 4.185 2.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 4.320 6.520 ;
        RECT 1.055 3.700 1.215 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 1.885 0.000 2.045 1.790 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.225 1.970 2.875 2.130 ;
        RECT 0.225 3.360 2.045 3.520 ;
        RECT 0.225 0.510 0.385 2.130 ;
        RECT 2.715 0.510 2.875 2.130 ;
        RECT 0.225 3.360 0.385 5.660 ;
        RECT 1.885 3.360 2.045 5.660 ;
  END
END bf33_faoi21_1

END LIBRARY
