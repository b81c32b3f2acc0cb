# bf33_inv_1 as a block, which is no row cell
VERSION 5.8 ;
MACRO bf33_inv_1
  CLASS BLOCK ;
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
END bf33_inv_1

END LIBRARY
