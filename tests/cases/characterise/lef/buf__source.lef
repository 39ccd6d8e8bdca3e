VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN buf__source 0.000 0.000 ;
  SIZE 2.300 BY 4.140 ;
  SYMMETRY X Y ;
END buf__source

END LIBRARY
