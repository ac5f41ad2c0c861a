# Written by gen/ephgen from gen/cells/eph_c2m_x1.cpp. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eph_c2m_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_c2m_x1 0 0 ;
  SIZE 35.04 BY 5.88 ;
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
        RECT 9.09 0.59 9.31 1.87 ;
        RECT 10.11 0.59 10.33 1.87 ;
        RECT 9.055 1.415 9.345 1.705 ;
        RECT 10.075 1.415 10.365 1.705 ;
        RECT 11.15 4.85 11.41 5.31 ;
        RECT 11.15 1.41 11.41 5.31 ;
        RECT 11.135 1.415 11.425 1.705 ;
      LAYER Metal2 ;
        RECT 9.055 1.415 9.345 1.705 ;
        RECT 10.075 1.415 10.365 1.705 ;
        RECT 9.09 1.41 11.43 1.71 ;
        RECT 11.135 1.415 11.425 1.705 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.77 0.59 4.99 1.87 ;
        RECT 5.79 0.59 6.01 1.87 ;
        RECT 4.735 1.415 5.025 1.705 ;
        RECT 5.755 1.415 6.045 1.705 ;
        RECT 6.83 4.85 7.09 5.31 ;
        RECT 6.83 1.41 7.09 5.31 ;
        RECT 6.815 1.415 7.105 1.705 ;
      LAYER Metal2 ;
        RECT 4.735 1.415 5.025 1.705 ;
        RECT 5.755 1.415 6.045 1.705 ;
        RECT 4.77 1.41 7.11 1.71 ;
        RECT 6.815 1.415 7.105 1.705 ;
    END
  END OUTN
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.79 4.85 15.05 5.31 ;
        RECT 14.775 4.935 15.065 5.225 ;
      LAYER Metal2 ;
        RECT 14.775 4.935 15.065 5.225 ;
        RECT 14.77 2.79 15.07 5.23 ;
        RECT 14.775 2.795 15.065 3.085 ;
      LAYER Metal3 ;
        RECT 0.105 2.84 34.935 3.04 ;
        RECT 14.775 2.795 15.065 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 35.04 6.1 ;
        RECT 0.58 4.09 0.8 5.03 ;
        RECT 0.58 4.09 0.8 5.88 ;
        RECT 2.5 4.09 2.72 5.03 ;
        RECT 2.5 4.09 2.72 5.88 ;
        RECT 9.99 4.85 10.25 5.31 ;
        RECT 14.31 4.85 14.57 5.31 ;
        RECT 9.99 5.31 10.25 5.88 ;
        RECT 14.31 5.31 14.57 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 35.04 0.22 ;
        RECT 0.58 0.55 0.8 1.15 ;
        RECT 0.58 0 0.8 1.15 ;
        RECT 2.5 0.55 2.72 1.15 ;
        RECT 2.5 0 2.72 1.15 ;
        RECT 22.08 0.665 22.3 1.945 ;
        RECT 23.84 0.665 24.06 1.945 ;
        RECT 25.6 0.665 25.82 1.945 ;
        RECT 27.36 0.665 27.58 1.945 ;
        RECT 28.46 0.59 28.68 1.87 ;
        RECT 29.84 0.59 30.06 1.87 ;
        RECT 31.22 0.59 31.44 1.87 ;
        RECT 32.6 0.59 32.82 1.87 ;
        RECT 33.98 0.59 34.2 1.87 ;
        RECT 22.08 0 22.3 1.945 ;
        RECT 23.84 0 24.06 1.945 ;
        RECT 25.6 0 25.82 1.945 ;
        RECT 27.36 0 27.58 1.945 ;
        RECT 28.46 0 28.68 1.87 ;
        RECT 31.22 0 31.44 1.87 ;
        RECT 33.98 0 34.2 1.87 ;
        RECT 29.84 0 30.06 1.87 ;
        RECT 32.6 0 32.82 1.87 ;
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
      RECT 4.475 2.14 4.775 2.44 ;
      RECT 4.26 0.59 4.48 1.87 ;
      RECT 5.28 0.59 5.5 1.87 ;
      RECT 6.3 0.59 6.52 1.87 ;
      RECT 10.325 2.14 10.625 2.44 ;
      RECT 8.58 0.59 8.8 1.87 ;
      RECT 9.6 0.59 9.82 1.87 ;
      RECT 10.62 0.59 10.84 1.87 ;
      RECT 11.935 2.14 12.235 2.44 ;
      RECT 11.72 0.59 11.94 1.87 ;
      RECT 12.23 0.59 12.45 1.87 ;
      RECT 12.74 0.59 12.96 1.87 ;
      RECT 13.25 0.59 13.47 1.87 ;
      RECT 13.76 0.59 13.98 1.87 ;
      RECT 14.27 0.59 14.49 1.87 ;
      RECT 14.78 0.59 15 1.87 ;
      RECT 15.29 0.59 15.51 1.87 ;
      RECT 15.8 0.59 16.02 1.87 ;
      RECT 17.115 2.14 17.415 2.44 ;
      RECT 16.9 0.59 17.12 1.87 ;
      RECT 17.41 0.59 17.63 1.87 ;
      RECT 17.92 0.59 18.14 1.87 ;
      RECT 18.43 0.59 18.65 1.87 ;
      RECT 18.94 0.59 19.16 1.87 ;
      RECT 19.45 0.59 19.67 1.87 ;
      RECT 19.96 0.59 20.18 1.87 ;
      RECT 20.47 0.59 20.69 1.87 ;
      RECT 20.98 0.59 21.2 1.87 ;
      RECT 22.48 2.14 22.78 2.44 ;
      RECT 22.96 0.665 23.18 1.945 ;
      RECT 24.72 0.665 24.94 1.945 ;
      RECT 26.48 0.665 26.7 1.945 ;
      RECT 29.11 2.14 29.41 2.44 ;
      RECT 4.225 0.695 4.515 0.985 ;
      RECT 5.245 0.695 5.535 0.985 ;
      RECT 6.265 0.695 6.555 0.985 ;
      RECT 8.545 0.695 8.835 0.985 ;
      RECT 9.565 0.695 9.855 0.985 ;
      RECT 10.585 0.695 10.875 0.985 ;
      RECT 12.195 0.695 12.485 0.985 ;
      RECT 13.215 0.695 13.505 0.985 ;
      RECT 14.235 0.695 14.525 0.985 ;
      RECT 15.255 0.695 15.545 0.985 ;
      RECT 17.375 0.695 17.665 0.985 ;
      RECT 18.395 0.695 18.685 0.985 ;
      RECT 19.415 0.695 19.705 0.985 ;
      RECT 20.435 0.695 20.725 0.985 ;
      RECT 11.685 1.415 11.975 1.705 ;
      RECT 12.705 1.415 12.995 1.705 ;
      RECT 13.725 1.415 14.015 1.705 ;
      RECT 14.745 1.415 15.035 1.705 ;
      RECT 15.765 1.415 16.055 1.705 ;
      RECT 16.865 1.415 17.155 1.705 ;
      RECT 17.885 1.415 18.175 1.705 ;
      RECT 18.905 1.415 19.195 1.705 ;
      RECT 19.925 1.415 20.215 1.705 ;
      RECT 20.945 1.415 21.235 1.705 ;
      RECT 22.925 1.415 23.215 1.705 ;
      RECT 24.685 1.415 24.975 1.705 ;
      RECT 26.445 1.415 26.735 1.705 ;
      RECT 4.48 2.145 4.77 2.435 ;
      RECT 10.33 2.145 10.62 2.435 ;
      RECT 11.94 2.145 12.23 2.435 ;
      RECT 17.12 2.145 17.41 2.435 ;
      RECT 22.485 2.145 22.775 2.435 ;
      RECT 29.115 2.145 29.405 2.435 ;
      RECT 2.975 2.145 3.265 2.435 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 17.95 4.85 18.21 5.31 ;
      RECT 18.43 4.85 18.69 5.31 ;
      RECT 21.59 4.85 21.85 5.31 ;
      RECT 22.07 4.85 22.33 5.31 ;
      RECT 25.23 4.85 25.49 5.31 ;
      RECT 25.71 4.85 25.97 5.31 ;
      RECT 28.87 4.85 29.13 5.31 ;
      RECT 17.95 4.85 18.69 5.31 ;
      RECT 21.59 4.85 22.33 5.31 ;
      RECT 25.23 4.85 25.97 5.31 ;
      RECT 28.855 4.935 29.145 5.225 ;
      RECT 3.595 2.4 3.895 2.7 ;
      RECT 7.61 2.4 7.91 2.7 ;
      RECT 16.31 2.4 16.61 2.7 ;
      RECT 21.49 2.4 21.79 2.7 ;
      RECT 27.87 2.4 28.17 2.7 ;
      RECT 4.35 3.18 4.65 3.48 ;
      RECT 8.85 3.18 9.15 3.48 ;
      RECT 12.85 3.18 13.15 3.48 ;
      RECT 17.85 3.18 18.15 3.48 ;
      RECT 23.85 3.18 24.15 3.48 ;
      RECT 30.35 3.18 30.65 3.48 ;
    LAYER Metal2 ;
      RECT 4.225 0.695 4.515 0.985 ;
      RECT 5.245 0.695 5.535 0.985 ;
      RECT 6.265 0.695 6.555 0.985 ;
      RECT 4.26 0.69 6.52 0.99 ;
      RECT 8.545 0.695 8.835 0.985 ;
      RECT 9.565 0.695 9.855 0.985 ;
      RECT 10.585 0.695 10.875 0.985 ;
      RECT 8.58 0.69 10.84 0.99 ;
      RECT 12.195 0.695 12.485 0.985 ;
      RECT 13.215 0.695 13.505 0.985 ;
      RECT 14.235 0.695 14.525 0.985 ;
      RECT 15.255 0.695 15.545 0.985 ;
      RECT 12.23 0.69 15.51 0.99 ;
      RECT 17.375 0.695 17.665 0.985 ;
      RECT 18.395 0.695 18.685 0.985 ;
      RECT 19.415 0.695 19.705 0.985 ;
      RECT 20.435 0.695 20.725 0.985 ;
      RECT 17.41 0.69 20.69 0.99 ;
      RECT 4.37 0.69 20.58 0.99 ;
      RECT 11.685 1.415 11.975 1.705 ;
      RECT 12.705 1.415 12.995 1.705 ;
      RECT 13.725 1.415 14.015 1.705 ;
      RECT 14.745 1.415 15.035 1.705 ;
      RECT 15.765 1.415 16.055 1.705 ;
      RECT 11.72 1.41 16.02 1.71 ;
      RECT 16.865 1.415 17.155 1.705 ;
      RECT 17.885 1.415 18.175 1.705 ;
      RECT 18.905 1.415 19.195 1.705 ;
      RECT 19.925 1.415 20.215 1.705 ;
      RECT 20.945 1.415 21.235 1.705 ;
      RECT 16.9 1.41 21.2 1.71 ;
      RECT 22.925 1.415 23.215 1.705 ;
      RECT 24.685 1.415 24.975 1.705 ;
      RECT 26.445 1.415 26.735 1.705 ;
      RECT 22.96 1.41 26.7 1.71 ;
      RECT 11.83 1.41 26.59 1.71 ;
      RECT 4.48 2.145 4.77 2.435 ;
      RECT 10.33 2.145 10.62 2.435 ;
      RECT 11.94 2.145 12.23 2.435 ;
      RECT 17.12 2.145 17.41 2.435 ;
      RECT 22.485 2.145 22.775 2.435 ;
      RECT 29.115 2.145 29.405 2.435 ;
      RECT 2.975 2.145 3.265 2.435 ;
      RECT 2.97 2.14 4.775 2.44 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 1.05 2.79 10.625 3.09 ;
      RECT 10.325 2.14 10.625 3.09 ;
      RECT 11.935 2.14 29.41 2.44 ;
      RECT 28.855 4.935 29.145 5.225 ;
      RECT 28.85 2.14 29.15 5.23 ;
  END
END eph_c2m_x1

END LIBRARY
