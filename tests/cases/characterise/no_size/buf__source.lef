VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN buf__source 0.000 0.000 ;
  SYMMETRY X Y ;
END buf__source

END LIBRARY
