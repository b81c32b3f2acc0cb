# a MACRO statement of PROPERTYDEFINITIONS, outside any macro
VERSION 5.8 ;

PROPERTYDEFINITIONS
  MACRO bf33_drive STRING ;
END PROPERTYDEFINITIONS

END LIBRARY
