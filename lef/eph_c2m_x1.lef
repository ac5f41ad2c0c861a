# Written by gen/ephgen from gen/cells/eph_c2m_x1.cpp. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eph_c2m_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_c2m_x1 0 0 ;
  SIZE 33.6 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.38 0.87 1.68 ;
        RECT 0.57 3.54 0.87 3.84 ;
        RECT 0.59 1.38 0.85 3.84 ;
    END
  END A
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1400 ;
    PORT
      LAYER Metal1 ;
        RECT 5.79 0.59 6.01 1.87 ;
        RECT 7.83 0.59 8.05 1.87 ;
        RECT 5.755 1.535 6.045 1.825 ;
        RECT 7.795 1.535 8.085 1.825 ;
        RECT 9.71 4.85 9.97 5.31 ;
        RECT 9.71 1.53 9.97 5.31 ;
        RECT 9.695 1.535 9.985 1.825 ;
      LAYER Metal2 ;
        RECT 5.755 1.58 6.045 1.78 ;
        RECT 7.795 1.58 8.085 1.78 ;
        RECT 5.79 1.58 9.99 1.78 ;
        RECT 9.695 1.58 9.985 1.78 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.77 0.59 4.99 1.87 ;
        RECT 6.81 0.59 7.03 1.87 ;
        RECT 4.735 1.115 5.025 1.405 ;
        RECT 6.775 1.115 7.065 1.405 ;
        RECT 9.23 4.85 9.49 5.31 ;
        RECT 9.23 1.11 9.49 5.31 ;
        RECT 9.215 1.115 9.505 1.405 ;
      LAYER Metal2 ;
        RECT 4.735 1.16 5.025 1.36 ;
        RECT 6.775 1.16 7.065 1.36 ;
        RECT 4.77 1.16 9.51 1.36 ;
        RECT 9.215 1.16 9.505 1.36 ;
    END
  END OUTN
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.35 4.85 13.61 5.31 ;
        RECT 13.335 4.935 13.625 5.225 ;
      LAYER Metal2 ;
        RECT 13.335 4.935 13.625 5.225 ;
        RECT 13.33 2.79 13.63 5.23 ;
        RECT 13.335 2.795 13.625 3.085 ;
      LAYER Metal3 ;
        RECT 0.105 2.84 33.495 3.04 ;
        RECT 13.335 2.795 13.625 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 33.6 6.1 ;
        RECT 0.58 4.09 0.8 5.03 ;
        RECT 0.58 4.09 0.8 5.88 ;
        RECT 2.5 4.09 2.72 5.03 ;
        RECT 2.5 4.09 2.72 5.88 ;
        RECT 6.07 4.85 6.33 5.31 ;
        RECT 12.87 4.85 13.13 5.31 ;
        RECT 6.07 5.31 6.33 5.88 ;
        RECT 12.87 5.31 13.13 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 33.6 0.22 ;
        RECT 0.58 0.55 0.8 1.15 ;
        RECT 0.58 0 0.8 1.15 ;
        RECT 2.5 0.55 2.72 1.15 ;
        RECT 2.5 0 2.72 1.15 ;
        RECT 20.8 0.665 21.02 1.945 ;
        RECT 22.56 0.665 22.78 1.945 ;
        RECT 24.32 0.665 24.54 1.945 ;
        RECT 26.08 0.665 26.3 1.945 ;
        RECT 27.18 0.59 27.4 1.87 ;
        RECT 28.56 0.59 28.78 1.87 ;
        RECT 29.94 0.59 30.16 1.87 ;
        RECT 31.32 0.59 31.54 1.87 ;
        RECT 32.7 0.59 32.92 1.87 ;
        RECT 20.8 0 21.02 1.945 ;
        RECT 22.56 0 22.78 1.945 ;
        RECT 24.32 0 24.54 1.945 ;
        RECT 26.08 0 26.3 1.945 ;
        RECT 27.18 0 27.4 1.87 ;
        RECT 29.94 0 30.16 1.87 ;
        RECT 32.7 0 32.92 1.87 ;
        RECT 28.56 0 28.78 1.87 ;
        RECT 31.32 0 31.54 1.87 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.09 0.55 1.31 1.15 ;
      RECT 1.09 4.09 1.31 5.03 ;
      RECT 2.49 1.38 2.79 1.68 ;
      RECT 3.01 0.55 3.23 1.15 ;
      RECT 2.49 3.54 2.79 3.84 ;
      RECT 3.01 4.09 3.23 5.03 ;
      RECT 1.07 0.55 1.33 5.03 ;
      RECT 2.51 1.38 2.77 3.84 ;
      RECT 2.99 0.55 3.25 5.03 ;
      RECT 4.73 2.14 5.03 2.44 ;
      RECT 5.75 2.14 6.05 2.44 ;
      RECT 6.77 2.14 7.07 2.44 ;
      RECT 7.79 2.14 8.09 2.44 ;
      RECT 4.26 0.59 4.48 1.87 ;
      RECT 5.28 0.59 5.5 1.87 ;
      RECT 6.3 0.59 6.52 1.87 ;
      RECT 7.32 0.59 7.54 1.87 ;
      RECT 8.34 0.59 8.56 1.87 ;
      RECT 10.655 2.14 10.955 2.44 ;
      RECT 10.44 0.59 10.66 1.87 ;
      RECT 10.95 0.59 11.17 1.87 ;
      RECT 11.46 0.59 11.68 1.87 ;
      RECT 11.97 0.59 12.19 1.87 ;
      RECT 12.48 0.59 12.7 1.87 ;
      RECT 12.99 0.59 13.21 1.87 ;
      RECT 13.5 0.59 13.72 1.87 ;
      RECT 14.01 0.59 14.23 1.87 ;
      RECT 14.52 0.59 14.74 1.87 ;
      RECT 15.835 2.14 16.135 2.44 ;
      RECT 15.62 0.59 15.84 1.87 ;
      RECT 16.13 0.59 16.35 1.87 ;
      RECT 16.64 0.59 16.86 1.87 ;
      RECT 17.15 0.59 17.37 1.87 ;
      RECT 17.66 0.59 17.88 1.87 ;
      RECT 18.17 0.59 18.39 1.87 ;
      RECT 18.68 0.59 18.9 1.87 ;
      RECT 19.19 0.59 19.41 1.87 ;
      RECT 19.7 0.59 19.92 1.87 ;
      RECT 21.2 2.14 21.5 2.44 ;
      RECT 21.68 0.665 21.9 1.945 ;
      RECT 23.44 0.665 23.66 1.945 ;
      RECT 25.2 0.665 25.42 1.945 ;
      RECT 27.83 2.14 28.13 2.44 ;
      RECT 10.915 0.695 11.205 0.985 ;
      RECT 11.935 0.695 12.225 0.985 ;
      RECT 12.955 0.695 13.245 0.985 ;
      RECT 13.975 0.695 14.265 0.985 ;
      RECT 16.095 0.695 16.385 0.985 ;
      RECT 17.115 0.695 17.405 0.985 ;
      RECT 18.135 0.695 18.425 0.985 ;
      RECT 19.155 0.695 19.445 0.985 ;
      RECT 10.405 1.415 10.695 1.705 ;
      RECT 11.425 1.415 11.715 1.705 ;
      RECT 12.445 1.415 12.735 1.705 ;
      RECT 13.465 1.415 13.755 1.705 ;
      RECT 14.485 1.415 14.775 1.705 ;
      RECT 15.585 1.415 15.875 1.705 ;
      RECT 16.605 1.415 16.895 1.705 ;
      RECT 17.625 1.415 17.915 1.705 ;
      RECT 18.645 1.415 18.935 1.705 ;
      RECT 19.665 1.415 19.955 1.705 ;
      RECT 21.645 1.415 21.935 1.705 ;
      RECT 23.405 1.415 23.695 1.705 ;
      RECT 25.165 1.415 25.455 1.705 ;
      RECT 10.66 2.145 10.95 2.435 ;
      RECT 15.84 2.145 16.13 2.435 ;
      RECT 21.205 2.145 21.495 2.435 ;
      RECT 27.835 2.145 28.125 2.435 ;
      RECT 4.225 0.695 4.515 0.985 ;
      RECT 5.245 0.695 5.535 0.985 ;
      RECT 6.265 0.695 6.555 0.985 ;
      RECT 7.285 0.695 7.575 0.985 ;
      RECT 8.305 0.695 8.595 0.985 ;
      RECT 4.735 2.145 5.025 2.435 ;
      RECT 6.775 2.145 7.065 2.435 ;
      RECT 2.975 2.145 3.265 2.435 ;
      RECT 5.75 2.14 6.05 3.09 ;
      RECT 5.755 2.795 6.045 3.085 ;
      RECT 7.79 2.14 8.09 3.09 ;
      RECT 7.795 2.795 8.085 3.085 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 16.51 4.85 16.77 5.31 ;
      RECT 16.99 4.85 17.25 5.31 ;
      RECT 20.15 4.85 20.41 5.31 ;
      RECT 20.63 4.85 20.89 5.31 ;
      RECT 23.79 4.85 24.05 5.31 ;
      RECT 24.27 4.85 24.53 5.31 ;
      RECT 27.43 4.85 27.69 5.31 ;
      RECT 16.51 4.85 17.25 5.31 ;
      RECT 20.15 4.85 20.89 5.31 ;
      RECT 23.79 4.85 24.53 5.31 ;
      RECT 27.415 4.935 27.705 5.225 ;
      RECT 3.595 2.4 3.895 2.7 ;
      RECT 15.03 2.4 15.33 2.7 ;
      RECT 20.21 2.4 20.51 2.7 ;
      RECT 26.59 2.4 26.89 2.7 ;
      RECT 4.35 3.18 4.65 3.48 ;
      RECT 11.35 3.18 11.65 3.48 ;
      RECT 16.85 3.18 17.15 3.48 ;
      RECT 22.35 3.18 22.65 3.48 ;
      RECT 28.35 3.18 28.65 3.48 ;
    LAYER Metal2 ;
      RECT 10.915 0.69 11.205 0.99 ;
      RECT 11.935 0.69 12.225 0.99 ;
      RECT 12.955 0.69 13.245 0.99 ;
      RECT 13.975 0.69 14.265 0.99 ;
      RECT 10.95 0.69 14.23 0.99 ;
      RECT 16.095 0.69 16.385 0.99 ;
      RECT 17.115 0.69 17.405 0.99 ;
      RECT 18.135 0.69 18.425 0.99 ;
      RECT 19.155 0.69 19.445 0.99 ;
      RECT 16.13 0.69 19.41 0.99 ;
      RECT 11.06 0.74 19.3 0.94 ;
      RECT 10.405 1.41 10.695 1.71 ;
      RECT 11.425 1.41 11.715 1.71 ;
      RECT 12.445 1.41 12.735 1.71 ;
      RECT 13.465 1.41 13.755 1.71 ;
      RECT 14.485 1.41 14.775 1.71 ;
      RECT 10.44 1.41 14.74 1.71 ;
      RECT 15.585 1.41 15.875 1.71 ;
      RECT 16.605 1.41 16.895 1.71 ;
      RECT 17.625 1.41 17.915 1.71 ;
      RECT 18.645 1.41 18.935 1.71 ;
      RECT 19.665 1.41 19.955 1.71 ;
      RECT 15.62 1.41 19.92 1.71 ;
      RECT 21.645 1.41 21.935 1.71 ;
      RECT 23.405 1.41 23.695 1.71 ;
      RECT 25.165 1.41 25.455 1.71 ;
      RECT 21.68 1.41 25.42 1.71 ;
      RECT 10.55 1.41 25.31 1.71 ;
      RECT 10.66 2.145 10.95 2.435 ;
      RECT 15.84 2.145 16.13 2.435 ;
      RECT 21.205 2.145 21.495 2.435 ;
      RECT 27.835 2.145 28.125 2.435 ;
      RECT 10.655 2.14 28.13 2.44 ;
      RECT 4.225 0.74 4.515 0.94 ;
      RECT 5.245 0.74 5.535 0.94 ;
      RECT 6.265 0.74 6.555 0.94 ;
      RECT 7.285 0.74 7.575 0.94 ;
      RECT 8.305 0.74 8.595 0.94 ;
      RECT 4.26 0.74 8.56 0.94 ;
      RECT 4.37 0.74 11.06 0.94 ;
      RECT 4.735 2.145 5.025 2.435 ;
      RECT 6.775 2.145 7.065 2.435 ;
      RECT 2.975 2.145 3.265 2.435 ;
      RECT 2.97 2.14 7.07 2.44 ;
      RECT 5.755 2.795 6.045 3.085 ;
      RECT 7.795 2.795 8.085 3.085 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 1.05 2.79 8.09 3.09 ;
      RECT 27.415 4.935 27.705 5.225 ;
      RECT 27.41 2.14 27.71 5.23 ;
  END
END eph_c2m_x1

END LIBRARY
