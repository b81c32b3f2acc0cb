# bf33_inv_1 whose supply pins PWR and GND are known only by their USE
VERSION 5.8 ;
MACRO bf33_inv_1
  CLASS CORE ;
  SIZE 1.440 BY 6.300 ;
  SITE bf33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 2.050 0.870 2.980 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.930 1.215 5.120 ;
    END
  END Y
  PIN PWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 1.440 6.520 ;
    END
  END PWR
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END GND
END bf33_inv_1

END LIBRARY
