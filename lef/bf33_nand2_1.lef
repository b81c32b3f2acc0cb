# bf33_nand2_1: written from its GDS by make lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bf33_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bf33_nand2_1 0 0 ;
  SIZE 2.400 BY 6.300 ;
  SYMMETRY X Y ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.390 0.865 2.650 ;
        RECT 0.615 2.050 0.825 2.980 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.390 1.785 2.650 ;
        RECT 1.575 2.050 1.785 2.980 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 1.710 1.280 1.870 ;
        RECT 0.290 0.930 0.450 1.870 ;
        RECT 1.120 1.710 1.280 5.120 ;
        RECT 1.095 2.050 1.305 2.980 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 2.400 6.520 ;
        RECT 0.290 3.160 0.450 6.300 ;
        RECT 1.950 3.160 2.110 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 1.950 0.000 2.110 1.870 ;
    END
  END VSS
END bf33_nand2_1

END LIBRARY
