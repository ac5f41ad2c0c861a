# Written by gen/ephgen from gen/src/row_template.hpp. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

END LIBRARY
