# Written by gen/ephgen from the description of eph_m2c_x1. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_m2c_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_m2c_x1 0 0 ;
  SIZE 37.92 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7800 ;
    PORT
      LAYER Metal1 ;
        RECT 7.79 0.515 8.05 2.005 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7800 ;
    PORT
      LAYER Metal1 ;
        RECT 8.27 0.515 8.53 2.005 ;
    END
  END INN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal1 ;
        RECT 3.01 4.09 3.23 5.03 ;
        RECT 2.99 3.035 3.25 4.525 ;
    END
  END Z
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.84 37.815 3.04 ;
        RECT 15.195 2.795 15.485 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 37.92 6.1 ;
        RECT 0.58 4.13 0.8 5.07 ;
        RECT 0.58 4.13 0.8 5.88 ;
        RECT 2.5 4.09 2.72 5.03 ;
        RECT 2.5 4.09 2.72 5.88 ;
        RECT 13.06 4.13 13.28 5.07 ;
        RECT 13.06 4.13 13.28 5.88 ;
        RECT 4.34 4.025 4.56 5.305 ;
        RECT 5.36 4.025 5.58 5.305 ;
        RECT 5.94 4.025 6.16 5.305 ;
        RECT 6.96 4.025 7.18 5.305 ;
        RECT 4.34 4.025 4.56 5.88 ;
        RECT 5.36 4.025 5.58 5.88 ;
        RECT 5.94 4.025 6.16 5.88 ;
        RECT 6.96 4.025 7.18 5.88 ;
        RECT 10.54 4.025 10.76 5.305 ;
        RECT 11.56 4.025 11.78 5.305 ;
        RECT 8.94 4.025 9.16 5.305 ;
        RECT 9.96 4.025 10.18 5.305 ;
        RECT 10.54 4.025 10.76 5.88 ;
        RECT 11.56 4.025 11.78 5.88 ;
        RECT 8.94 4.025 9.16 5.88 ;
        RECT 9.96 4.025 10.18 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 37.92 0.22 ;
        RECT 0.58 0.6 0.8 0.86 ;
        RECT 0.58 0 0.8 0.86 ;
        RECT 2.5 0.55 2.72 1.15 ;
        RECT 2.5 0 2.72 1.15 ;
        RECT 13.06 0.6 13.28 0.86 ;
        RECT 13.06 0 13.28 0.86 ;
        RECT 24.99 0.665 25.21 1.945 ;
        RECT 26.75 0.665 26.97 1.945 ;
        RECT 28.51 0.665 28.73 1.945 ;
        RECT 30.27 0.665 30.49 1.945 ;
        RECT 31.37 0.59 31.59 1.87 ;
        RECT 32.75 0.59 32.97 1.87 ;
        RECT 34.13 0.59 34.35 1.87 ;
        RECT 35.51 0.59 35.73 1.87 ;
        RECT 36.89 0.59 37.11 1.87 ;
        RECT 24.99 0 25.21 1.945 ;
        RECT 26.75 0 26.97 1.945 ;
        RECT 28.51 0 28.73 1.945 ;
        RECT 30.27 0 30.49 1.945 ;
        RECT 31.37 0 31.59 1.87 ;
        RECT 34.13 0 34.35 1.87 ;
        RECT 36.89 0 37.11 1.87 ;
        RECT 32.75 0 32.97 1.87 ;
        RECT 35.51 0 35.73 1.87 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.14 0.87 1.44 ;
      RECT 1.09 0.6 1.31 0.86 ;
      RECT 0.57 3.54 0.87 3.84 ;
      RECT 1.09 4.13 1.31 5.07 ;
      RECT 2.49 1.38 2.79 1.68 ;
      RECT 3.01 0.55 3.23 1.15 ;
      RECT 2.49 3.54 2.79 3.84 ;
      RECT 0.59 1.14 0.85 3.84 ;
      RECT 1.07 0.6 1.33 5.07 ;
      RECT 2.51 1.38 2.77 3.84 ;
      RECT 2.99 0.55 3.25 3.035 ;
      RECT 2.99 4.525 3.25 5.03 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 4.81 2.14 5.11 2.44 ;
      RECT 5.83 2.14 6.13 2.44 ;
      RECT 4.34 0.59 4.56 1.87 ;
      RECT 4.85 0.59 5.07 1.87 ;
      RECT 5.36 0.59 5.58 1.87 ;
      RECT 5.87 0.59 6.09 1.87 ;
      RECT 6.38 0.59 6.6 1.87 ;
      RECT 9.41 2.14 9.71 2.44 ;
      RECT 10.43 2.14 10.73 2.44 ;
      RECT 8.94 0.59 9.16 1.87 ;
      RECT 9.45 0.59 9.67 1.87 ;
      RECT 9.96 0.59 10.18 1.87 ;
      RECT 10.47 0.59 10.69 1.87 ;
      RECT 10.98 0.59 11.2 1.87 ;
      RECT 13.05 1.14 13.35 1.44 ;
      RECT 13.57 0.6 13.79 0.86 ;
      RECT 13.05 3.54 13.35 3.84 ;
      RECT 13.57 4.13 13.79 5.07 ;
      RECT 13.07 1.14 13.33 3.84 ;
      RECT 13.55 0.6 13.81 5.07 ;
      RECT 14.845 2.14 15.145 2.44 ;
      RECT 14.63 0.59 14.85 1.87 ;
      RECT 15.14 0.59 15.36 1.87 ;
      RECT 15.65 0.59 15.87 1.87 ;
      RECT 16.16 0.59 16.38 1.87 ;
      RECT 16.67 0.59 16.89 1.87 ;
      RECT 17.18 0.59 17.4 1.87 ;
      RECT 17.69 0.59 17.91 1.87 ;
      RECT 18.2 0.59 18.42 1.87 ;
      RECT 18.71 0.59 18.93 1.87 ;
      RECT 20.025 2.14 20.325 2.44 ;
      RECT 19.81 0.59 20.03 1.87 ;
      RECT 20.32 0.59 20.54 1.87 ;
      RECT 20.83 0.59 21.05 1.87 ;
      RECT 21.34 0.59 21.56 1.87 ;
      RECT 21.85 0.59 22.07 1.87 ;
      RECT 22.36 0.59 22.58 1.87 ;
      RECT 22.87 0.59 23.09 1.87 ;
      RECT 23.38 0.59 23.6 1.87 ;
      RECT 23.89 0.59 24.11 1.87 ;
      RECT 25.39 2.14 25.69 2.44 ;
      RECT 25.87 0.665 26.09 1.945 ;
      RECT 27.63 0.665 27.85 1.945 ;
      RECT 29.39 0.665 29.61 1.945 ;
      RECT 32.02 2.14 32.32 2.44 ;
      RECT 15.105 0.695 15.395 0.985 ;
      RECT 16.125 0.695 16.415 0.985 ;
      RECT 17.145 0.695 17.435 0.985 ;
      RECT 18.165 0.695 18.455 0.985 ;
      RECT 20.285 0.695 20.575 0.985 ;
      RECT 21.305 0.695 21.595 0.985 ;
      RECT 22.325 0.695 22.615 0.985 ;
      RECT 23.345 0.695 23.635 0.985 ;
      RECT 14.595 1.415 14.885 1.705 ;
      RECT 15.615 1.415 15.905 1.705 ;
      RECT 16.635 1.415 16.925 1.705 ;
      RECT 17.655 1.415 17.945 1.705 ;
      RECT 18.675 1.415 18.965 1.705 ;
      RECT 19.775 1.415 20.065 1.705 ;
      RECT 20.795 1.415 21.085 1.705 ;
      RECT 21.815 1.415 22.105 1.705 ;
      RECT 22.835 1.415 23.125 1.705 ;
      RECT 23.855 1.415 24.145 1.705 ;
      RECT 25.835 1.415 26.125 1.705 ;
      RECT 27.595 1.415 27.885 1.705 ;
      RECT 29.355 1.415 29.645 1.705 ;
      RECT 14.85 2.145 15.14 2.435 ;
      RECT 20.03 2.145 20.32 2.435 ;
      RECT 25.395 2.145 25.685 2.435 ;
      RECT 32.025 2.145 32.315 2.435 ;
      RECT 4.305 0.695 4.595 0.985 ;
      RECT 5.325 0.695 5.615 0.985 ;
      RECT 6.345 0.695 6.635 0.985 ;
      RECT 8.905 0.695 9.195 0.985 ;
      RECT 9.925 0.695 10.215 0.985 ;
      RECT 10.945 0.695 11.235 0.985 ;
      RECT 4.815 1.115 5.105 1.405 ;
      RECT 5.835 1.535 6.125 1.825 ;
      RECT 9.415 1.115 9.705 1.405 ;
      RECT 10.435 1.535 10.725 1.825 ;
      RECT 0.575 1.535 0.865 1.825 ;
      RECT 0.57 1.14 0.87 1.68 ;
      RECT 13.055 1.535 13.345 1.825 ;
      RECT 13.05 1.14 13.35 1.68 ;
      RECT 4.815 2.145 5.105 2.435 ;
      RECT 10.435 2.145 10.725 2.435 ;
      RECT 5.83 2.14 6.13 3.09 ;
      RECT 5.835 2.795 6.125 3.085 ;
      RECT 9.41 2.14 9.71 3.09 ;
      RECT 9.415 2.795 9.705 3.085 ;
      RECT 7.79 2.005 8.05 3.085 ;
      RECT 8.27 2.005 8.53 3.085 ;
      RECT 7.775 2.145 8.065 2.435 ;
      RECT 8.255 2.795 8.545 3.085 ;
      RECT 5.065 3.53 5.365 3.83 ;
      RECT 4.85 4.025 5.07 5.305 ;
      RECT 6.155 3.53 6.455 3.83 ;
      RECT 6.45 4.025 6.67 5.305 ;
      RECT 5.07 3.535 5.36 3.825 ;
      RECT 6.16 3.535 6.45 3.825 ;
      RECT 6.415 4.475 6.705 4.765 ;
      RECT 10.755 3.53 11.055 3.83 ;
      RECT 11.05 4.025 11.27 5.305 ;
      RECT 9.155 3.53 9.455 3.83 ;
      RECT 9.45 4.025 9.67 5.305 ;
      RECT 10.76 3.535 11.05 3.825 ;
      RECT 9.16 3.535 9.45 3.825 ;
      RECT 9.415 4.475 9.705 4.765 ;
      RECT 4.815 4.475 5.105 4.765 ;
      RECT 11.015 4.475 11.305 4.765 ;
      RECT 7.295 1.115 7.585 1.405 ;
      RECT 7.295 3.535 7.585 3.825 ;
      RECT 7.29 1.11 7.59 3.83 ;
      RECT 11.405 1.115 11.695 1.405 ;
      RECT 11.405 3.535 11.695 3.825 ;
      RECT 11.4 1.11 11.7 3.83 ;
      RECT 15.21 4.85 15.47 5.31 ;
      RECT 18.37 4.85 18.63 5.31 ;
      RECT 18.85 4.85 19.11 5.31 ;
      RECT 22.01 4.85 22.27 5.31 ;
      RECT 22.49 4.85 22.75 5.31 ;
      RECT 25.65 4.85 25.91 5.31 ;
      RECT 26.13 4.85 26.39 5.31 ;
      RECT 29.29 4.85 29.55 5.31 ;
      RECT 18.37 4.85 19.11 5.31 ;
      RECT 22.01 4.85 22.75 5.31 ;
      RECT 25.65 4.85 26.39 5.31 ;
      RECT 15.195 4.935 15.485 5.225 ;
      RECT 29.275 4.935 29.565 5.225 ;
      RECT 3.635 2.4 3.935 2.7 ;
      RECT 12.15 2.4 12.45 2.7 ;
      RECT 19.22 2.4 19.52 2.7 ;
      RECT 24.4 2.4 24.7 2.7 ;
      RECT 30.78 2.4 31.08 2.7 ;
      RECT 3.635 3.18 3.935 3.48 ;
      RECT 12.15 3.18 12.45 3.48 ;
      RECT 14.59 3.18 14.89 3.48 ;
      RECT 20.39 3.18 20.69 3.48 ;
      RECT 26.19 3.18 26.49 3.48 ;
      RECT 32.19 3.18 32.49 3.48 ;
    LAYER Metal2 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 1.05 2.79 2.79 3.09 ;
      RECT 15.105 0.69 15.395 0.99 ;
      RECT 16.125 0.69 16.415 0.99 ;
      RECT 17.145 0.69 17.435 0.99 ;
      RECT 18.165 0.69 18.455 0.99 ;
      RECT 15.14 0.69 18.42 0.99 ;
      RECT 20.285 0.69 20.575 0.99 ;
      RECT 21.305 0.69 21.595 0.99 ;
      RECT 22.325 0.69 22.615 0.99 ;
      RECT 23.345 0.69 23.635 0.99 ;
      RECT 20.32 0.69 23.6 0.99 ;
      RECT 14.595 1.41 14.885 1.71 ;
      RECT 15.615 1.41 15.905 1.71 ;
      RECT 16.635 1.41 16.925 1.71 ;
      RECT 17.655 1.41 17.945 1.71 ;
      RECT 18.675 1.41 18.965 1.71 ;
      RECT 14.63 1.41 18.93 1.71 ;
      RECT 19.775 1.41 20.065 1.71 ;
      RECT 20.795 1.41 21.085 1.71 ;
      RECT 21.815 1.41 22.105 1.71 ;
      RECT 22.835 1.41 23.125 1.71 ;
      RECT 23.855 1.41 24.145 1.71 ;
      RECT 19.81 1.41 24.11 1.71 ;
      RECT 25.835 1.41 26.125 1.71 ;
      RECT 27.595 1.41 27.885 1.71 ;
      RECT 29.355 1.41 29.645 1.71 ;
      RECT 25.87 1.41 29.61 1.71 ;
      RECT 14.74 1.41 29.5 1.71 ;
      RECT 14.85 2.145 15.14 2.435 ;
      RECT 20.03 2.145 20.32 2.435 ;
      RECT 25.395 2.145 25.685 2.435 ;
      RECT 32.025 2.145 32.315 2.435 ;
      RECT 14.845 2.14 32.32 2.44 ;
      RECT 4.305 0.74 4.595 0.94 ;
      RECT 5.325 0.74 5.615 0.94 ;
      RECT 6.345 0.74 6.635 0.94 ;
      RECT 4.34 0.74 7.04 0.94 ;
      RECT 6.795 0.74 7.085 0.94 ;
      RECT 19.225 0.74 19.515 0.94 ;
      RECT 19.27 0.74 20.53 0.94 ;
      RECT 8.905 0.74 9.195 0.94 ;
      RECT 9.925 0.74 10.215 0.94 ;
      RECT 10.945 0.74 11.235 0.94 ;
      RECT 8.94 0.74 11.2 0.94 ;
      RECT 8.95 0.74 15.35 0.94 ;
      RECT 4.815 1.16 5.105 1.36 ;
      RECT 4.85 1.16 7.44 1.36 ;
      RECT 5.835 1.58 6.125 1.78 ;
      RECT 0.59 1.58 6.09 1.78 ;
      RECT 9.415 1.16 9.705 1.36 ;
      RECT 9.45 1.16 11.55 1.36 ;
      RECT 10.435 1.58 10.725 1.78 ;
      RECT 10.47 1.58 13.33 1.78 ;
      RECT 0.575 1.58 0.865 1.78 ;
      RECT 13.055 1.58 13.345 1.78 ;
      RECT 4.815 2.145 5.105 2.435 ;
      RECT 10.435 2.145 10.725 2.435 ;
      RECT 4.81 2.14 10.73 2.44 ;
      RECT 5.835 2.795 6.125 3.085 ;
      RECT 9.415 2.795 9.705 3.085 ;
      RECT 5.83 2.79 9.71 3.09 ;
      RECT 7.775 2.145 8.065 2.435 ;
      RECT 8.255 2.795 8.545 3.085 ;
      RECT 5.07 3.535 5.36 3.825 ;
      RECT 6.16 3.535 6.45 3.825 ;
      RECT 6.415 4.47 6.705 4.77 ;
      RECT 6.45 4.47 6.67 4.77 ;
      RECT 6.41 3.53 6.71 4.77 ;
      RECT 10.76 3.535 11.05 3.825 ;
      RECT 9.16 3.535 9.45 3.825 ;
      RECT 9.415 4.47 9.705 4.77 ;
      RECT 9.45 4.47 9.67 4.77 ;
      RECT 9.41 3.53 9.71 4.77 ;
      RECT 4.815 4.47 5.105 4.77 ;
      RECT 3.635 4.47 5.07 4.77 ;
      RECT 11.015 4.47 11.305 4.77 ;
      RECT 11.05 4.47 12.25 4.77 ;
      RECT 5.065 3.53 7.59 3.83 ;
      RECT 9.155 3.53 11.7 3.83 ;
      RECT 7.295 1.16 7.585 1.36 ;
      RECT 7.295 3.535 7.585 3.825 ;
      RECT 11.405 1.16 11.695 1.36 ;
      RECT 11.405 3.535 11.695 3.825 ;
      RECT 3.635 1.53 3.935 4.77 ;
      RECT 11.95 1.53 12.25 4.77 ;
      RECT 15.195 4.935 15.485 5.225 ;
      RECT 15.19 2.79 15.49 5.23 ;
      RECT 15.195 2.795 15.485 3.085 ;
      RECT 29.275 4.935 29.565 5.225 ;
      RECT 29.27 2.14 29.57 5.23 ;
    LAYER Metal3 ;
      RECT 6.795 0.695 7.085 0.985 ;
      RECT 19.225 0.695 19.515 0.985 ;
      RECT 6.84 0.74 19.47 0.94 ;
  END
END eph_m2c_x1

END LIBRARY
