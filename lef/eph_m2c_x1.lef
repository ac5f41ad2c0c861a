# Written by gen/ephgen from gen/cells/eph_m2c_x1.cpp. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eph_m2c_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_m2c_x1 0 0 ;
  SIZE 34.08 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7800 ;
    PORT
      LAYER Metal1 ;
        RECT 4.81 2.14 5.11 2.44 ;
        RECT 6.85 2.14 7.15 2.44 ;
        RECT 4.815 2.145 5.105 2.435 ;
        RECT 6.855 2.145 7.145 2.435 ;
        RECT 9.23 1.4 9.49 3.8 ;
        RECT 9.215 2.145 9.505 2.435 ;
      LAYER Metal2 ;
        RECT 4.815 2.145 5.105 2.435 ;
        RECT 6.855 2.145 7.145 2.435 ;
        RECT 4.81 2.14 9.51 2.44 ;
        RECT 9.215 2.145 9.505 2.435 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7800 ;
    PORT
      LAYER Metal1 ;
        RECT 5.83 2.14 6.13 2.44 ;
        RECT 7.87 2.14 8.17 2.44 ;
        RECT 5.83 2.14 6.13 3.09 ;
        RECT 5.835 2.795 6.125 3.085 ;
        RECT 7.87 2.14 8.17 3.09 ;
        RECT 7.875 2.795 8.165 3.085 ;
        RECT 9.71 1.4 9.97 3.8 ;
        RECT 9.695 2.795 9.985 3.085 ;
      LAYER Metal2 ;
        RECT 5.835 2.795 6.125 3.085 ;
        RECT 7.875 2.795 8.165 3.085 ;
        RECT 5.83 2.79 9.99 3.09 ;
        RECT 9.695 2.795 9.985 3.085 ;
    END
  END INN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal1 ;
        RECT 3.01 0.55 3.23 1.15 ;
        RECT 3.01 4.09 3.23 5.03 ;
        RECT 2.99 0.55 3.25 5.03 ;
    END
  END Z
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.37 4.85 11.63 5.31 ;
        RECT 11.355 4.935 11.645 5.225 ;
      LAYER Metal2 ;
        RECT 11.355 4.935 11.645 5.225 ;
        RECT 11.35 2.79 11.65 5.23 ;
        RECT 11.355 2.795 11.645 3.085 ;
      LAYER Metal3 ;
        RECT 0.105 2.84 33.975 3.04 ;
        RECT 11.355 2.795 11.645 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 34.08 6.1 ;
        RECT 0.58 4 0.8 5.28 ;
        RECT 0.58 4 0.8 5.88 ;
        RECT 2.5 4.09 2.72 5.03 ;
        RECT 2.5 4.09 2.72 5.88 ;
        RECT 4.34 4.025 4.56 5.305 ;
        RECT 5.36 4.025 5.58 5.305 ;
        RECT 6.38 4.025 6.6 5.305 ;
        RECT 7.48 4.025 7.7 5.305 ;
        RECT 8.5 4.025 8.72 5.305 ;
        RECT 9.52 4.025 9.74 5.305 ;
        RECT 4.34 4.025 4.56 5.88 ;
        RECT 5.36 4.025 5.58 5.88 ;
        RECT 6.38 4.025 6.6 5.88 ;
        RECT 7.48 4.025 7.7 5.88 ;
        RECT 8.5 4.025 8.72 5.88 ;
        RECT 9.52 4.025 9.74 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 34.08 0.22 ;
        RECT 0.58 0.6 0.8 0.86 ;
        RECT 0.58 0 0.8 0.86 ;
        RECT 2.5 0.55 2.72 1.15 ;
        RECT 2.5 0 2.72 1.15 ;
        RECT 21.15 0.665 21.37 1.945 ;
        RECT 22.91 0.665 23.13 1.945 ;
        RECT 24.67 0.665 24.89 1.945 ;
        RECT 26.43 0.665 26.65 1.945 ;
        RECT 27.53 0.59 27.75 1.87 ;
        RECT 28.91 0.59 29.13 1.87 ;
        RECT 30.29 0.59 30.51 1.87 ;
        RECT 31.67 0.59 31.89 1.87 ;
        RECT 33.05 0.59 33.27 1.87 ;
        RECT 21.15 0 21.37 1.945 ;
        RECT 22.91 0 23.13 1.945 ;
        RECT 24.67 0 24.89 1.945 ;
        RECT 26.43 0 26.65 1.945 ;
        RECT 27.53 0 27.75 1.87 ;
        RECT 30.29 0 30.51 1.87 ;
        RECT 33.05 0 33.27 1.87 ;
        RECT 28.91 0 29.13 1.87 ;
        RECT 31.67 0 31.89 1.87 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.14 0.87 1.44 ;
      RECT 1.09 0.6 1.31 0.86 ;
      RECT 0.57 3.48 0.87 3.78 ;
      RECT 1.09 4 1.31 5.28 ;
      RECT 2.49 1.38 2.79 1.68 ;
      RECT 2.49 3.54 2.79 3.84 ;
      RECT 0.59 1.14 0.85 3.78 ;
      RECT 1.07 0.6 1.33 5.28 ;
      RECT 2.51 1.38 2.77 3.84 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 4.34 0.59 4.56 1.87 ;
      RECT 4.85 0.59 5.07 1.87 ;
      RECT 5.36 0.59 5.58 1.87 ;
      RECT 5.87 0.59 6.09 1.87 ;
      RECT 6.38 0.59 6.6 1.87 ;
      RECT 6.89 0.59 7.11 1.87 ;
      RECT 7.4 0.59 7.62 1.87 ;
      RECT 7.91 0.59 8.13 1.87 ;
      RECT 8.42 0.59 8.64 1.87 ;
      RECT 11.005 2.14 11.305 2.44 ;
      RECT 10.79 0.59 11.01 1.87 ;
      RECT 11.3 0.59 11.52 1.87 ;
      RECT 11.81 0.59 12.03 1.87 ;
      RECT 12.32 0.59 12.54 1.87 ;
      RECT 12.83 0.59 13.05 1.87 ;
      RECT 13.34 0.59 13.56 1.87 ;
      RECT 13.85 0.59 14.07 1.87 ;
      RECT 14.36 0.59 14.58 1.87 ;
      RECT 14.87 0.59 15.09 1.87 ;
      RECT 16.185 2.14 16.485 2.44 ;
      RECT 15.97 0.59 16.19 1.87 ;
      RECT 16.48 0.59 16.7 1.87 ;
      RECT 16.99 0.59 17.21 1.87 ;
      RECT 17.5 0.59 17.72 1.87 ;
      RECT 18.01 0.59 18.23 1.87 ;
      RECT 18.52 0.59 18.74 1.87 ;
      RECT 19.03 0.59 19.25 1.87 ;
      RECT 19.54 0.59 19.76 1.87 ;
      RECT 20.05 0.59 20.27 1.87 ;
      RECT 21.55 2.14 21.85 2.44 ;
      RECT 22.03 0.665 22.25 1.945 ;
      RECT 23.79 0.665 24.01 1.945 ;
      RECT 25.55 0.665 25.77 1.945 ;
      RECT 28.18 2.14 28.48 2.44 ;
      RECT 11.265 0.695 11.555 0.985 ;
      RECT 12.285 0.695 12.575 0.985 ;
      RECT 13.305 0.695 13.595 0.985 ;
      RECT 14.325 0.695 14.615 0.985 ;
      RECT 16.445 0.695 16.735 0.985 ;
      RECT 17.465 0.695 17.755 0.985 ;
      RECT 18.485 0.695 18.775 0.985 ;
      RECT 19.505 0.695 19.795 0.985 ;
      RECT 10.755 1.415 11.045 1.705 ;
      RECT 11.775 1.415 12.065 1.705 ;
      RECT 12.795 1.415 13.085 1.705 ;
      RECT 13.815 1.415 14.105 1.705 ;
      RECT 14.835 1.415 15.125 1.705 ;
      RECT 15.935 1.415 16.225 1.705 ;
      RECT 16.955 1.415 17.245 1.705 ;
      RECT 17.975 1.415 18.265 1.705 ;
      RECT 18.995 1.415 19.285 1.705 ;
      RECT 20.015 1.415 20.305 1.705 ;
      RECT 21.995 1.415 22.285 1.705 ;
      RECT 23.755 1.415 24.045 1.705 ;
      RECT 25.515 1.415 25.805 1.705 ;
      RECT 11.01 2.145 11.3 2.435 ;
      RECT 16.19 2.145 16.48 2.435 ;
      RECT 21.555 2.145 21.845 2.435 ;
      RECT 28.185 2.145 28.475 2.435 ;
      RECT 4.305 0.695 4.595 0.985 ;
      RECT 5.325 0.695 5.615 0.985 ;
      RECT 6.345 0.695 6.635 0.985 ;
      RECT 7.365 0.695 7.655 0.985 ;
      RECT 8.385 0.695 8.675 0.985 ;
      RECT 4.815 1.115 5.105 1.405 ;
      RECT 6.855 1.115 7.145 1.405 ;
      RECT 5.835 1.535 6.125 1.825 ;
      RECT 7.875 1.535 8.165 1.825 ;
      RECT 0.575 1.535 0.865 1.825 ;
      RECT 0.57 1.14 0.87 1.68 ;
      RECT 6.085 3.53 6.385 3.83 ;
      RECT 4.85 4.025 5.07 5.305 ;
      RECT 5.87 4.025 6.09 5.305 ;
      RECT 7.695 3.53 7.995 3.83 ;
      RECT 7.99 4.025 8.21 5.305 ;
      RECT 9.01 4.025 9.23 5.305 ;
      RECT 4.815 4.475 5.105 4.765 ;
      RECT 5.835 4.475 6.125 4.765 ;
      RECT 7.955 4.475 8.245 4.765 ;
      RECT 8.975 4.475 9.265 4.765 ;
      RECT 6.09 3.535 6.38 3.825 ;
      RECT 7.7 3.535 7.99 3.825 ;
      RECT 14.53 4.85 14.79 5.31 ;
      RECT 15.01 4.85 15.27 5.31 ;
      RECT 18.17 4.85 18.43 5.31 ;
      RECT 18.65 4.85 18.91 5.31 ;
      RECT 21.81 4.85 22.07 5.31 ;
      RECT 22.29 4.85 22.55 5.31 ;
      RECT 25.45 4.85 25.71 5.31 ;
      RECT 14.53 4.85 15.27 5.31 ;
      RECT 18.17 4.85 18.91 5.31 ;
      RECT 21.81 4.85 22.55 5.31 ;
      RECT 25.435 4.935 25.725 5.225 ;
      RECT 3.635 2.4 3.935 2.7 ;
      RECT 15.38 2.4 15.68 2.7 ;
      RECT 20.56 2.4 20.86 2.7 ;
      RECT 26.94 2.4 27.24 2.7 ;
      RECT 3.635 3.18 3.935 3.48 ;
      RECT 10.75 3.18 11.05 3.48 ;
      RECT 16.55 3.18 16.85 3.48 ;
      RECT 22.35 3.18 22.65 3.48 ;
      RECT 28.35 3.18 28.65 3.48 ;
    LAYER Metal2 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 1.05 2.79 2.79 3.09 ;
      RECT 11.265 0.69 11.555 0.99 ;
      RECT 12.285 0.69 12.575 0.99 ;
      RECT 13.305 0.69 13.595 0.99 ;
      RECT 14.325 0.69 14.615 0.99 ;
      RECT 11.3 0.69 14.58 0.99 ;
      RECT 16.445 0.69 16.735 0.99 ;
      RECT 17.465 0.69 17.755 0.99 ;
      RECT 18.485 0.69 18.775 0.99 ;
      RECT 19.505 0.69 19.795 0.99 ;
      RECT 16.48 0.69 19.76 0.99 ;
      RECT 11.41 0.74 19.65 0.94 ;
      RECT 10.755 1.41 11.045 1.71 ;
      RECT 11.775 1.41 12.065 1.71 ;
      RECT 12.795 1.41 13.085 1.71 ;
      RECT 13.815 1.41 14.105 1.71 ;
      RECT 14.835 1.41 15.125 1.71 ;
      RECT 10.79 1.41 15.09 1.71 ;
      RECT 15.935 1.41 16.225 1.71 ;
      RECT 16.955 1.41 17.245 1.71 ;
      RECT 17.975 1.41 18.265 1.71 ;
      RECT 18.995 1.41 19.285 1.71 ;
      RECT 20.015 1.41 20.305 1.71 ;
      RECT 15.97 1.41 20.27 1.71 ;
      RECT 21.995 1.41 22.285 1.71 ;
      RECT 23.755 1.41 24.045 1.71 ;
      RECT 25.515 1.41 25.805 1.71 ;
      RECT 22.03 1.41 25.77 1.71 ;
      RECT 10.9 1.41 25.66 1.71 ;
      RECT 11.01 2.145 11.3 2.435 ;
      RECT 16.19 2.145 16.48 2.435 ;
      RECT 21.555 2.145 21.845 2.435 ;
      RECT 28.185 2.145 28.475 2.435 ;
      RECT 11.005 2.14 28.48 2.44 ;
      RECT 4.305 0.74 4.595 0.94 ;
      RECT 5.325 0.74 5.615 0.94 ;
      RECT 6.345 0.74 6.635 0.94 ;
      RECT 7.365 0.74 7.655 0.94 ;
      RECT 8.385 0.74 8.675 0.94 ;
      RECT 4.34 0.74 8.64 0.94 ;
      RECT 4.45 0.74 11.41 0.94 ;
      RECT 4.815 1.16 5.105 1.36 ;
      RECT 6.855 1.16 7.145 1.36 ;
      RECT 4.85 1.16 10.5 1.36 ;
      RECT 5.835 1.58 6.125 1.78 ;
      RECT 7.875 1.58 8.165 1.78 ;
      RECT 0.59 1.58 8.13 1.78 ;
      RECT 0.575 1.58 0.865 1.78 ;
      RECT 4.815 4.47 5.105 4.77 ;
      RECT 5.835 4.47 6.125 4.77 ;
      RECT 3.635 4.47 6.09 4.77 ;
      RECT 7.955 4.47 8.245 4.77 ;
      RECT 8.975 4.47 9.265 4.77 ;
      RECT 7.99 4.47 9.23 4.77 ;
      RECT 6.09 3.535 6.38 3.825 ;
      RECT 7.7 3.535 7.99 3.825 ;
      RECT 6.085 3.53 10.5 3.83 ;
      RECT 7.95 3.53 8.25 4.77 ;
      RECT 10.2 1.16 10.5 3.83 ;
      RECT 3.635 1.53 3.935 4.77 ;
      RECT 25.435 4.935 25.725 5.225 ;
      RECT 25.43 2.14 25.73 5.23 ;
  END
END eph_m2c_x1

END LIBRARY
