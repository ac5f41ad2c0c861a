# Written by gen/ephgen from the description of eph_c2m_x1. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_c2m_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_c2m_x1 0 0 ;
  SIZE 37.92 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4810 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 2.14 0.87 2.44 ;
        RECT 0.57 3.54 0.87 3.84 ;
        RECT 0.59 2.14 0.85 3.84 ;
    END
  END A
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5700 ;
    PORT
      LAYER Metal1 ;
        RECT 14.03 2.615 14.29 4.105 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5700 ;
    PORT
      LAYER Metal1 ;
        RECT 13.55 2.615 13.81 4.105 ;
    END
  END OUTN
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.84 37.815 3.04 ;
        RECT 17.655 2.795 17.945 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 37.92 6.1 ;
        RECT 0.58 4.08 0.8 5.02 ;
        RECT 1.6 4.08 1.82 5.02 ;
        RECT 0.58 4.08 0.8 5.88 ;
        RECT 1.6 4.08 1.82 5.88 ;
        RECT 2.5 3.975 2.72 5.255 ;
        RECT 2.5 3.975 2.72 5.88 ;
        RECT 5.37 2.14 5.67 2.44 ;
        RECT 5.37 2.14 5.67 5.88 ;
        RECT 6.82 3.975 7.04 5.255 ;
        RECT 7.84 3.975 8.06 5.255 ;
        RECT 6.82 3.975 7.04 5.88 ;
        RECT 7.84 3.975 8.06 5.88 ;
        RECT 8.74 3.975 8.96 5.255 ;
        RECT 9.76 3.975 9.98 5.255 ;
        RECT 8.74 3.975 8.96 5.88 ;
        RECT 9.76 3.975 9.98 5.88 ;
        RECT 10.39 4.85 10.65 5.31 ;
        RECT 17.19 4.85 17.45 5.31 ;
        RECT 10.39 5.31 10.65 5.88 ;
        RECT 17.19 5.31 17.45 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 37.92 0.22 ;
        RECT 0.58 0.59 0.8 1.87 ;
        RECT 0.58 0 0.8 1.87 ;
        RECT 2.5 0.59 2.72 1.87 ;
        RECT 3.52 0.59 3.74 1.87 ;
        RECT 2.5 0 2.72 1.87 ;
        RECT 3.52 0 3.74 1.87 ;
        RECT 5.89 3.54 6.19 3.84 ;
        RECT 5.89 0 6.19 3.84 ;
        RECT 6.82 0.54 7.04 1.82 ;
        RECT 6.82 0 7.04 1.82 ;
        RECT 8.74 0.54 8.96 1.82 ;
        RECT 8.74 0 8.96 1.82 ;
        RECT 25.12 0.665 25.34 1.945 ;
        RECT 26.88 0.665 27.1 1.945 ;
        RECT 28.64 0.665 28.86 1.945 ;
        RECT 30.4 0.665 30.62 1.945 ;
        RECT 31.5 0.59 31.72 1.87 ;
        RECT 32.88 0.59 33.1 1.87 ;
        RECT 34.26 0.59 34.48 1.87 ;
        RECT 35.64 0.59 35.86 1.87 ;
        RECT 37.02 0.59 37.24 1.87 ;
        RECT 25.12 0 25.34 1.945 ;
        RECT 26.88 0 27.1 1.945 ;
        RECT 28.64 0 28.86 1.945 ;
        RECT 30.4 0 30.62 1.945 ;
        RECT 31.5 0 31.72 1.87 ;
        RECT 34.26 0 34.48 1.87 ;
        RECT 37.02 0 37.24 1.87 ;
        RECT 32.88 0 33.1 1.87 ;
        RECT 35.64 0 35.86 1.87 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.09 0.59 1.31 1.87 ;
      RECT 1.09 4.08 1.31 5.02 ;
      RECT 2.49 2.14 2.79 2.44 ;
      RECT 3.01 0.59 3.23 1.87 ;
      RECT 2.49 3.43 2.79 3.73 ;
      RECT 3.01 3.975 3.23 5.255 ;
      RECT 4.42 0.59 4.64 1.87 ;
      RECT 4.93 0.59 5.15 1.87 ;
      RECT 4.42 4.09 4.64 5.03 ;
      RECT 4.93 4.09 5.15 5.03 ;
      RECT 6.81 2.04 7.11 2.34 ;
      RECT 7.33 0.54 7.55 1.82 ;
      RECT 6.81 3.43 7.11 3.73 ;
      RECT 7.33 3.975 7.55 5.255 ;
      RECT 8.73 2.04 9.03 2.34 ;
      RECT 9.25 0.54 9.47 1.82 ;
      RECT 8.73 3.43 9.03 3.73 ;
      RECT 9.25 3.975 9.47 5.255 ;
      RECT 1.07 0.59 1.33 5.02 ;
      RECT 2.51 2.14 2.77 3.73 ;
      RECT 2.99 0.59 3.25 5.255 ;
      RECT 4.42 0.59 4.64 5.03 ;
      RECT 4.93 0.59 5.15 5.03 ;
      RECT 6.83 2.04 7.09 3.73 ;
      RECT 7.31 0.54 7.57 5.255 ;
      RECT 8.75 2.04 9.01 3.73 ;
      RECT 9.23 0.54 9.49 5.255 ;
      RECT 1.055 2.145 1.345 2.435 ;
      RECT 4.385 2.145 4.675 2.435 ;
      RECT 2.495 2.145 2.785 2.435 ;
      RECT 2.975 3.305 3.265 3.595 ;
      RECT 8.735 3.305 9.025 3.595 ;
      RECT 4.895 2.795 5.185 3.085 ;
      RECT 6.815 2.795 7.105 3.085 ;
      RECT 11.09 2.14 11.39 2.44 ;
      RECT 12.11 2.14 12.41 2.44 ;
      RECT 10.62 0.59 10.84 1.87 ;
      RECT 11.13 0.59 11.35 1.87 ;
      RECT 11.64 0.59 11.86 1.87 ;
      RECT 12.15 0.59 12.37 1.87 ;
      RECT 12.66 0.59 12.88 1.87 ;
      RECT 14.975 2.14 15.275 2.44 ;
      RECT 14.76 0.59 14.98 1.87 ;
      RECT 15.27 0.59 15.49 1.87 ;
      RECT 15.78 0.59 16 1.87 ;
      RECT 16.29 0.59 16.51 1.87 ;
      RECT 16.8 0.59 17.02 1.87 ;
      RECT 17.31 0.59 17.53 1.87 ;
      RECT 17.82 0.59 18.04 1.87 ;
      RECT 18.33 0.59 18.55 1.87 ;
      RECT 18.84 0.59 19.06 1.87 ;
      RECT 20.155 2.14 20.455 2.44 ;
      RECT 19.94 0.59 20.16 1.87 ;
      RECT 20.45 0.59 20.67 1.87 ;
      RECT 20.96 0.59 21.18 1.87 ;
      RECT 21.47 0.59 21.69 1.87 ;
      RECT 21.98 0.59 22.2 1.87 ;
      RECT 22.49 0.59 22.71 1.87 ;
      RECT 23 0.59 23.22 1.87 ;
      RECT 23.51 0.59 23.73 1.87 ;
      RECT 24.02 0.59 24.24 1.87 ;
      RECT 25.52 2.14 25.82 2.44 ;
      RECT 26 0.665 26.22 1.945 ;
      RECT 27.76 0.665 27.98 1.945 ;
      RECT 29.52 0.665 29.74 1.945 ;
      RECT 32.15 2.14 32.45 2.44 ;
      RECT 15.235 0.695 15.525 0.985 ;
      RECT 16.255 0.695 16.545 0.985 ;
      RECT 17.275 0.695 17.565 0.985 ;
      RECT 18.295 0.695 18.585 0.985 ;
      RECT 20.415 0.695 20.705 0.985 ;
      RECT 21.435 0.695 21.725 0.985 ;
      RECT 22.455 0.695 22.745 0.985 ;
      RECT 23.475 0.695 23.765 0.985 ;
      RECT 14.725 1.415 15.015 1.705 ;
      RECT 15.745 1.415 16.035 1.705 ;
      RECT 16.765 1.415 17.055 1.705 ;
      RECT 17.785 1.415 18.075 1.705 ;
      RECT 18.805 1.415 19.095 1.705 ;
      RECT 19.905 1.415 20.195 1.705 ;
      RECT 20.925 1.415 21.215 1.705 ;
      RECT 21.945 1.415 22.235 1.705 ;
      RECT 22.965 1.415 23.255 1.705 ;
      RECT 23.985 1.415 24.275 1.705 ;
      RECT 25.965 1.415 26.255 1.705 ;
      RECT 27.725 1.415 28.015 1.705 ;
      RECT 29.485 1.415 29.775 1.705 ;
      RECT 14.98 2.145 15.27 2.435 ;
      RECT 20.16 2.145 20.45 2.435 ;
      RECT 25.525 2.145 25.815 2.435 ;
      RECT 32.155 2.145 32.445 2.435 ;
      RECT 10.585 0.695 10.875 0.985 ;
      RECT 11.605 0.695 11.895 0.985 ;
      RECT 12.625 0.695 12.915 0.985 ;
      RECT 11.095 1.115 11.385 1.405 ;
      RECT 12.115 1.535 12.405 1.825 ;
      RECT 11.095 2.145 11.385 2.435 ;
      RECT 7.295 2.145 7.585 2.435 ;
      RECT 12.11 2.14 12.41 3.09 ;
      RECT 12.115 2.795 12.405 3.085 ;
      RECT 9.215 2.795 9.505 3.085 ;
      RECT 13.55 4.85 13.81 5.31 ;
      RECT 14.03 4.85 14.29 5.31 ;
      RECT 17.67 4.85 17.93 5.31 ;
      RECT 20.83 4.85 21.09 5.31 ;
      RECT 21.31 4.85 21.57 5.31 ;
      RECT 24.47 4.85 24.73 5.31 ;
      RECT 24.95 4.85 25.21 5.31 ;
      RECT 28.11 4.85 28.37 5.31 ;
      RECT 28.59 4.85 28.85 5.31 ;
      RECT 31.75 4.85 32.01 5.31 ;
      RECT 20.83 4.85 21.57 5.31 ;
      RECT 24.47 4.85 25.21 5.31 ;
      RECT 28.11 4.85 28.85 5.31 ;
      RECT 17.655 4.935 17.945 5.225 ;
      RECT 31.735 4.935 32.025 5.225 ;
      RECT 13.55 1.11 13.81 2.615 ;
      RECT 13.55 4.105 13.81 5.31 ;
      RECT 14.03 1.53 14.29 2.615 ;
      RECT 14.03 4.105 14.29 5.31 ;
      RECT 13.535 1.115 13.825 1.405 ;
      RECT 14.015 1.535 14.305 1.825 ;
      RECT 1.77 2.4 2.07 2.7 ;
      RECT 8.01 2.4 8.31 2.7 ;
      RECT 9.955 2.4 10.255 2.7 ;
      RECT 19.35 2.4 19.65 2.7 ;
      RECT 24.53 2.4 24.83 2.7 ;
      RECT 30.91 2.4 31.21 2.7 ;
      RECT 3.68 3.18 3.98 3.48 ;
      RECT 10.71 3.18 11.01 3.48 ;
      RECT 15.67 3.18 15.97 3.48 ;
      RECT 21.17 3.18 21.47 3.48 ;
      RECT 26.67 3.18 26.97 3.48 ;
      RECT 32.67 3.18 32.97 3.48 ;
    LAYER Metal2 ;
      RECT 1.055 2.145 1.345 2.435 ;
      RECT 4.385 2.145 4.675 2.435 ;
      RECT 1.05 2.14 4.68 2.44 ;
      RECT 2.495 2.145 2.785 2.435 ;
      RECT 2.975 3.305 3.265 3.595 ;
      RECT 8.735 3.305 9.025 3.595 ;
      RECT 2.97 3.3 9.03 3.6 ;
      RECT 4.895 2.795 5.185 3.085 ;
      RECT 6.815 2.795 7.105 3.085 ;
      RECT 4.89 2.79 7.11 3.09 ;
      RECT 15.235 0.69 15.525 0.99 ;
      RECT 16.255 0.69 16.545 0.99 ;
      RECT 17.275 0.69 17.565 0.99 ;
      RECT 18.295 0.69 18.585 0.99 ;
      RECT 15.27 0.69 18.55 0.99 ;
      RECT 20.415 0.69 20.705 0.99 ;
      RECT 21.435 0.69 21.725 0.99 ;
      RECT 22.455 0.69 22.745 0.99 ;
      RECT 23.475 0.69 23.765 0.99 ;
      RECT 20.45 0.69 23.73 0.99 ;
      RECT 15.38 0.74 23.62 0.94 ;
      RECT 14.725 1.41 15.015 1.71 ;
      RECT 15.745 1.41 16.035 1.71 ;
      RECT 16.765 1.41 17.055 1.71 ;
      RECT 17.785 1.41 18.075 1.71 ;
      RECT 18.805 1.41 19.095 1.71 ;
      RECT 14.76 1.41 19.06 1.71 ;
      RECT 19.905 1.41 20.195 1.71 ;
      RECT 20.925 1.41 21.215 1.71 ;
      RECT 21.945 1.41 22.235 1.71 ;
      RECT 22.965 1.41 23.255 1.71 ;
      RECT 23.985 1.41 24.275 1.71 ;
      RECT 19.94 1.41 24.24 1.71 ;
      RECT 25.965 1.41 26.255 1.71 ;
      RECT 27.725 1.41 28.015 1.71 ;
      RECT 29.485 1.41 29.775 1.71 ;
      RECT 26 1.41 29.74 1.71 ;
      RECT 14.87 1.41 29.63 1.71 ;
      RECT 14.98 2.145 15.27 2.435 ;
      RECT 20.16 2.145 20.45 2.435 ;
      RECT 25.525 2.145 25.815 2.435 ;
      RECT 32.155 2.145 32.445 2.435 ;
      RECT 14.975 2.14 32.45 2.44 ;
      RECT 10.585 0.74 10.875 0.94 ;
      RECT 11.605 0.74 11.895 0.94 ;
      RECT 12.625 0.74 12.915 0.94 ;
      RECT 10.62 0.74 12.88 0.94 ;
      RECT 10.73 0.74 15.38 0.94 ;
      RECT 11.095 1.16 11.385 1.36 ;
      RECT 11.13 1.16 13.83 1.36 ;
      RECT 12.115 1.58 12.405 1.78 ;
      RECT 12.15 1.58 14.31 1.78 ;
      RECT 11.095 2.145 11.385 2.435 ;
      RECT 7.295 2.145 7.585 2.435 ;
      RECT 7.29 2.14 11.39 2.44 ;
      RECT 12.115 2.795 12.405 3.085 ;
      RECT 9.215 2.795 9.505 3.085 ;
      RECT 9.21 2.79 12.41 3.09 ;
      RECT 17.655 4.935 17.945 5.225 ;
      RECT 17.65 2.79 17.95 5.23 ;
      RECT 17.655 2.795 17.945 3.085 ;
      RECT 31.735 4.935 32.025 5.225 ;
      RECT 31.73 2.14 32.03 5.23 ;
      RECT 13.535 1.16 13.825 1.36 ;
      RECT 14.015 1.58 14.305 1.78 ;
  END
END eph_c2m_x1

END LIBRARY
