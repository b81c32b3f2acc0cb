# MACRO with no name
VERSION 5.8 ;

MACRO
