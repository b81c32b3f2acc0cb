# bf33_fnor2_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_fnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_fnor2_1 0 0 ;
  SIZE 3.360 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.5750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.310 0.850 2.470 ;
        RECT 0.135 2.310 0.345 2.600 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.5750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.310 1.680 2.470 ;
        RECT 1.095 2.310 1.305 2.600 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.945 2.310 2.510 2.470 ;
        RECT 2.055 2.310 2.265 2.600 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 2.780 2.875 2.940 ;
        RECT 2.715 0.510 2.875 2.940 ;
        RECT 1.885 2.780 2.045 5.660 ;
        RECT 2.535 2.780 2.745 3.070 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 3.360 6.520 ;
        RECT 0.225 3.700 0.385 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 1.055 0.000 1.215 1.790 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.225 1.970 2.045 2.130 ;
        RECT 0.225 0.510 0.385 2.130 ;
        RECT 1.885 0.510 2.045 2.130 ;
  END
END bf33_fnor2_1

END LIBRARY
