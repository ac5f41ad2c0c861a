# Written by gen/ephgen from the description of eph_buf_x2. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_buf_x2 0 0 ;
  SIZE 2.88 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 1.775 2.29 3.265 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.775 1.33 3.265 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 2.88 6.1 ;
        RECT 0.58 4.09 0.8 5.03 ;
        RECT 1.6 4.09 1.82 5.03 ;
        RECT 0.58 4.09 0.8 5.88 ;
        RECT 1.6 4.09 1.82 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.58 0.55 0.8 1.15 ;
        RECT 1.6 0.55 1.82 1.15 ;
        RECT 0.58 0 0.8 1.15 ;
        RECT 1.6 0 1.82 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.38 0.87 1.68 ;
      RECT 1.09 0.55 1.31 1.15 ;
      RECT 2.01 1.38 2.31 1.68 ;
      RECT 2.11 0.55 2.33 1.15 ;
      RECT 0.57 3.54 0.87 3.84 ;
      RECT 1.09 4.09 1.31 5.03 ;
      RECT 2.01 3.54 2.31 3.84 ;
      RECT 2.11 4.09 2.33 5.03 ;
      RECT 0.59 1.38 0.85 3.84 ;
      RECT 1.07 0.55 1.33 1.775 ;
      RECT 1.07 3.265 1.33 5.03 ;
      RECT 2.03 1.38 2.29 1.775 ;
      RECT 2.03 3.265 2.29 3.84 ;
      RECT 2.075 0.705 2.365 0.995 ;
      RECT 0.575 1.385 0.865 1.675 ;
      RECT 2.075 4.415 2.365 4.705 ;
      RECT 0.575 3.545 0.865 3.835 ;
    LAYER Metal2 ;
      RECT 2.075 0.705 2.365 0.995 ;
      RECT 0.575 1.385 0.865 1.675 ;
      RECT 0.57 0.7 2.37 1 ;
      RECT 0.57 0.7 0.87 1.68 ;
      RECT 2.075 4.415 2.365 4.705 ;
      RECT 0.575 3.545 0.865 3.835 ;
      RECT 0.57 4.41 2.37 4.71 ;
      RECT 0.57 3.54 0.87 4.71 ;
  END
END eph_buf_x2

END LIBRARY
