# bf33_site: written by make lef
VERSION 5.8 ;

SITE bf33_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 6.300 ;
END bf33_site

END LIBRARY
