# Two macros for the kit reader tests: the first has no SIZE, the second has one
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_cell 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_cell

MACRO case_sized
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_sized 0 0 ;
  SIZE 2.5 BY 4 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_sized

END LIBRARY
