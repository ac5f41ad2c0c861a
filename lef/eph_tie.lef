# Written by gen/ephgen from the description of eph_tie. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_tie 0 0 ;
  SIZE 2.88 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3808 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 3.035 2.77 4.525 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2720 ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 1.775 2.29 3.265 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 2.88 6.1 ;
        RECT 0.52 4.03 0.74 4.63 ;
        RECT 1.54 4.09 1.76 5.03 ;
        RECT 0.52 4.03 0.74 5.88 ;
        RECT 1.54 4.09 1.76 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.52 0.5 0.74 0.76 ;
        RECT 1.54 0.58 1.76 1.18 ;
        RECT 0.52 0 0.74 0.76 ;
        RECT 1.54 0 1.76 1.18 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 0.94 0.87 1.24 ;
      RECT 1.03 0.5 1.25 0.76 ;
      RECT 0.57 3.54 0.87 3.84 ;
      RECT 1.03 4.03 1.25 4.63 ;
      RECT 1.05 1.44 1.35 1.74 ;
      RECT 2.05 0.58 2.27 1.18 ;
      RECT 2.01 3.54 2.31 3.84 ;
      RECT 2.05 4.09 2.27 5.03 ;
      RECT 1.03 0.5 1.25 1.24 ;
      RECT 0.87 0.94 1.25 1.24 ;
      RECT 0.59 0.94 0.85 3.84 ;
      RECT 1.07 1.44 1.33 4.63 ;
      RECT 2.03 0.58 2.29 1.775 ;
      RECT 2.03 3.265 2.29 3.84 ;
      RECT 2.51 4.525 2.77 5.03 ;
      RECT 2.27 4.73 2.51 5.03 ;
  END
END eph_tie

END LIBRARY
