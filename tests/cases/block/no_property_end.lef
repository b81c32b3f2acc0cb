# property section with no END
VERSION 5.8 ;

PROPERTYDEFINITIONS
  MACRO bf33_drive STRING ;

END LIBRARY
