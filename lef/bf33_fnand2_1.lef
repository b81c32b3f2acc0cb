# bf33_fnand2_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_fnand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_fnand2_1 0 0 ;
  SIZE 3.360 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.390 1.890 2.650 ;
        RECT 1.575 1.970 1.785 3.060 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.970 2.745 3.060 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.030 2.390 1.305 2.650 ;
        RECT 1.095 1.970 1.305 3.060 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.630 2.305 1.790 ;
        RECT 0.615 0.510 0.775 3.060 ;
        RECT 2.145 1.630 2.305 5.540 ;
        RECT 0.615 1.970 0.825 3.060 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 3.360 6.520 ;
        RECT 1.315 3.240 1.475 6.300 ;
        RECT 2.975 3.240 3.135 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 2.975 0.000 3.135 1.790 ;
    END
  END VSS
END bf33_fnand2_1

END LIBRARY
