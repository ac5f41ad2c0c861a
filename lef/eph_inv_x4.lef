# Written by gen/ephgen from the description of eph_inv_x4. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_inv_x4 0 0 ;
  SIZE 3.36 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9672 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.775 0.85 3.265 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.775 1.33 3.265 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 3.36 6.1 ;
        RECT 0.58 4.09 0.8 5.03 ;
        RECT 1.6 4.09 1.82 5.03 ;
        RECT 2.62 4.09 2.84 5.03 ;
        RECT 0.58 4.09 0.8 5.88 ;
        RECT 1.6 4.09 1.82 5.88 ;
        RECT 2.62 4.09 2.84 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.58 0.55 0.8 1.15 ;
        RECT 1.6 0.55 1.82 1.15 ;
        RECT 2.62 0.55 2.84 1.15 ;
        RECT 0.58 0 0.8 1.15 ;
        RECT 1.6 0 1.82 1.15 ;
        RECT 2.62 0 2.84 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.38 0.87 1.68 ;
      RECT 1.09 0.55 1.31 1.15 ;
      RECT 2.11 0.55 2.33 1.15 ;
      RECT 0.57 3.54 0.87 3.84 ;
      RECT 1.09 4.09 1.31 5.03 ;
      RECT 2.11 4.09 2.33 5.03 ;
      RECT 2.11 0.55 2.33 1.68 ;
      RECT 1.07 1.38 2.33 1.68 ;
      RECT 2.11 3.54 2.33 5.03 ;
      RECT 1.07 3.54 2.33 3.84 ;
      RECT 0.59 1.38 0.85 1.775 ;
      RECT 0.59 3.265 0.85 3.84 ;
      RECT 1.07 0.55 1.33 1.775 ;
      RECT 1.07 3.265 1.33 5.03 ;
  END
END eph_inv_x4

END LIBRARY
