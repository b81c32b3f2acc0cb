# bf33_inv_1 named in a string alone
VERSION 5.8 ;

PROPERTYDEFINITIONS
  LIBRARY bf33_note STRING ;
END PROPERTYDEFINITIONS

PROPERTY bf33_note " MACRO bf33_inv_1 END bf33_inv_1 " ;

END LIBRARY
