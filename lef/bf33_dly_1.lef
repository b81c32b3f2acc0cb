# bf33_dly_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_dly_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_dly_1 0 0 ;
  SIZE 6.720 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.0050 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.590 2.465 1.750 2.725 ;
        RECT 1.575 2.380 1.785 2.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.335 1.520 6.495 3.490 ;
        RECT 5.365 3.330 5.525 5.660 ;
        RECT 5.365 3.330 6.495 3.490 ;
        RECT 6.375 2.380 6.585 2.810 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 6.720 6.520 ;
        RECT 1.145 3.700 1.305 6.300 ;
        RECT 4.535 3.700 4.695 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 4.430 0.000 4.590 0.780 ;
        RECT 5.365 0.000 5.525 1.800 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.315 1.620 0.475 5.660 ;
        RECT 0.315 2.040 4.535 2.200 ;
        RECT 5.995 0.520 6.155 3.150 ;
        RECT 2.005 2.990 2.165 5.510 ;
        RECT 2.005 2.990 6.155 3.150 ;
  END
END bf33_dly_1

END LIBRARY
