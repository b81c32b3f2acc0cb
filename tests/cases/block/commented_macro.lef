# bf33_inv_1 named in a comment alone
VERSION 5.8 ;

# MACRO bf33_inv_1 END bf33_inv_1

END LIBRARY
