# Written by gen/ephgen from the description of eph_fill_2. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN eph_fill_2 0 0 ;
  SIZE 0.96 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 0.96 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END eph_fill_2

END LIBRARY
