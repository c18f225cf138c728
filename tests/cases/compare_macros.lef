VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FLOP_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END FLOP_X1

MACRO NOSIZE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
END NOSIZE_X1

MACRO NEXT_X1
  CLASS CORE ;
  SIZE 9.6 BY 3.78 ;
END NEXT_X1

MACRO BADSIZE_X1
  CLASS CORE ;
  SIZE 4.8 BY 3.7.8 ;
END BADSIZE_X1

END LIBRARY
