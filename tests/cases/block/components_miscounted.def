VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN components_miscounted ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 12600 ) ;
COMPONENTS 2 ;
    - u0 bf33_inv_1 + PLACED ( 1920 0 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 400 )
        + PLACED ( 2640 0 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL ;
END NETS
END DESIGN
