# Written by gen/ephgen from the description of eph_m2c_x2. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_m2c_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_m2c_x2 0 0 ;
  SIZE 39.36 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7800 ;
    PORT
      LAYER Metal1 ;
        RECT 9.23 0.515 9.49 2.005 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7800 ;
    PORT
      LAYER Metal1 ;
        RECT 9.71 0.515 9.97 2.005 ;
    END
  END INN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 ;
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
        RECT 0.105 2.84 39.255 3.04 ;
        RECT 16.635 2.795 16.925 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 39.36 6.1 ;
        RECT 0.58 4.13 0.8 5.07 ;
        RECT 1.6 4.13 1.82 5.07 ;
        RECT 0.58 4.13 0.8 5.88 ;
        RECT 1.6 4.13 1.82 5.88 ;
        RECT 2.5 4.09 2.72 5.03 ;
        RECT 3.52 4.09 3.74 5.03 ;
        RECT 4.54 4.09 4.76 5.03 ;
        RECT 2.5 4.09 2.72 5.88 ;
        RECT 3.52 4.09 3.74 5.88 ;
        RECT 4.54 4.09 4.76 5.88 ;
        RECT 14.5 4.13 14.72 5.07 ;
        RECT 14.5 4.13 14.72 5.88 ;
        RECT 5.78 4.025 6 5.305 ;
        RECT 6.8 4.025 7.02 5.305 ;
        RECT 7.38 4.025 7.6 5.305 ;
        RECT 8.4 4.025 8.62 5.305 ;
        RECT 5.78 4.025 6 5.88 ;
        RECT 6.8 4.025 7.02 5.88 ;
        RECT 7.38 4.025 7.6 5.88 ;
        RECT 8.4 4.025 8.62 5.88 ;
        RECT 11.98 4.025 12.2 5.305 ;
        RECT 13 4.025 13.22 5.305 ;
        RECT 10.38 4.025 10.6 5.305 ;
        RECT 11.4 4.025 11.62 5.305 ;
        RECT 11.98 4.025 12.2 5.88 ;
        RECT 13 4.025 13.22 5.88 ;
        RECT 10.38 4.025 10.6 5.88 ;
        RECT 11.4 4.025 11.62 5.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 39.36 0.22 ;
        RECT 0.58 0.6 0.8 0.86 ;
        RECT 1.6 0.6 1.82 0.86 ;
        RECT 0.58 0 0.8 0.86 ;
        RECT 1.6 0 1.82 0.86 ;
        RECT 2.5 0.55 2.72 1.15 ;
        RECT 3.52 0.55 3.74 1.15 ;
        RECT 4.54 0.55 4.76 1.15 ;
        RECT 2.5 0 2.72 1.15 ;
        RECT 3.52 0 3.74 1.15 ;
        RECT 4.54 0 4.76 1.15 ;
        RECT 14.5 0.6 14.72 0.86 ;
        RECT 14.5 0 14.72 0.86 ;
        RECT 26.43 0.665 26.65 1.945 ;
        RECT 28.19 0.665 28.41 1.945 ;
        RECT 29.95 0.665 30.17 1.945 ;
        RECT 31.71 0.665 31.93 1.945 ;
        RECT 32.81 0.59 33.03 1.87 ;
        RECT 34.19 0.59 34.41 1.87 ;
        RECT 35.57 0.59 35.79 1.87 ;
        RECT 36.95 0.59 37.17 1.87 ;
        RECT 38.33 0.59 38.55 1.87 ;
        RECT 26.43 0 26.65 1.945 ;
        RECT 28.19 0 28.41 1.945 ;
        RECT 29.95 0 30.17 1.945 ;
        RECT 31.71 0 31.93 1.945 ;
        RECT 32.81 0 33.03 1.87 ;
        RECT 35.57 0 35.79 1.87 ;
        RECT 38.33 0 38.55 1.87 ;
        RECT 34.19 0 34.41 1.87 ;
        RECT 36.95 0 37.17 1.87 ;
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
      RECT 4.03 0.55 4.25 1.15 ;
      RECT 2.49 3.54 2.79 3.84 ;
      RECT 4.03 4.09 4.25 5.03 ;
      RECT 2.975 0.695 3.265 0.985 ;
      RECT 3.995 0.695 4.285 0.985 ;
      RECT 2.975 4.685 3.265 4.975 ;
      RECT 3.995 4.685 4.285 4.975 ;
      RECT 0.59 1.14 0.85 3.84 ;
      RECT 1.07 0.6 1.33 5.07 ;
      RECT 2.51 1.38 2.77 3.84 ;
      RECT 2.99 0.55 3.25 3.035 ;
      RECT 2.99 4.525 3.25 5.03 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 6.25 2.14 6.55 2.44 ;
      RECT 7.27 2.14 7.57 2.44 ;
      RECT 5.78 0.59 6 1.87 ;
      RECT 6.29 0.59 6.51 1.87 ;
      RECT 6.8 0.59 7.02 1.87 ;
      RECT 7.31 0.59 7.53 1.87 ;
      RECT 7.82 0.59 8.04 1.87 ;
      RECT 10.85 2.14 11.15 2.44 ;
      RECT 11.87 2.14 12.17 2.44 ;
      RECT 10.38 0.59 10.6 1.87 ;
      RECT 10.89 0.59 11.11 1.87 ;
      RECT 11.4 0.59 11.62 1.87 ;
      RECT 11.91 0.59 12.13 1.87 ;
      RECT 12.42 0.59 12.64 1.87 ;
      RECT 14.49 1.14 14.79 1.44 ;
      RECT 15.01 0.6 15.23 0.86 ;
      RECT 14.49 3.54 14.79 3.84 ;
      RECT 15.01 4.13 15.23 5.07 ;
      RECT 14.51 1.14 14.77 3.84 ;
      RECT 14.99 0.6 15.25 5.07 ;
      RECT 16.285 2.14 16.585 2.44 ;
      RECT 16.07 0.59 16.29 1.87 ;
      RECT 16.58 0.59 16.8 1.87 ;
      RECT 17.09 0.59 17.31 1.87 ;
      RECT 17.6 0.59 17.82 1.87 ;
      RECT 18.11 0.59 18.33 1.87 ;
      RECT 18.62 0.59 18.84 1.87 ;
      RECT 19.13 0.59 19.35 1.87 ;
      RECT 19.64 0.59 19.86 1.87 ;
      RECT 20.15 0.59 20.37 1.87 ;
      RECT 21.465 2.14 21.765 2.44 ;
      RECT 21.25 0.59 21.47 1.87 ;
      RECT 21.76 0.59 21.98 1.87 ;
      RECT 22.27 0.59 22.49 1.87 ;
      RECT 22.78 0.59 23 1.87 ;
      RECT 23.29 0.59 23.51 1.87 ;
      RECT 23.8 0.59 24.02 1.87 ;
      RECT 24.31 0.59 24.53 1.87 ;
      RECT 24.82 0.59 25.04 1.87 ;
      RECT 25.33 0.59 25.55 1.87 ;
      RECT 26.83 2.14 27.13 2.44 ;
      RECT 27.31 0.665 27.53 1.945 ;
      RECT 29.07 0.665 29.29 1.945 ;
      RECT 30.83 0.665 31.05 1.945 ;
      RECT 33.46 2.14 33.76 2.44 ;
      RECT 16.545 0.695 16.835 0.985 ;
      RECT 17.565 0.695 17.855 0.985 ;
      RECT 18.585 0.695 18.875 0.985 ;
      RECT 19.605 0.695 19.895 0.985 ;
      RECT 21.725 0.695 22.015 0.985 ;
      RECT 22.745 0.695 23.035 0.985 ;
      RECT 23.765 0.695 24.055 0.985 ;
      RECT 24.785 0.695 25.075 0.985 ;
      RECT 16.035 1.415 16.325 1.705 ;
      RECT 17.055 1.415 17.345 1.705 ;
      RECT 18.075 1.415 18.365 1.705 ;
      RECT 19.095 1.415 19.385 1.705 ;
      RECT 20.115 1.415 20.405 1.705 ;
      RECT 21.215 1.415 21.505 1.705 ;
      RECT 22.235 1.415 22.525 1.705 ;
      RECT 23.255 1.415 23.545 1.705 ;
      RECT 24.275 1.415 24.565 1.705 ;
      RECT 25.295 1.415 25.585 1.705 ;
      RECT 27.275 1.415 27.565 1.705 ;
      RECT 29.035 1.415 29.325 1.705 ;
      RECT 30.795 1.415 31.085 1.705 ;
      RECT 16.29 2.145 16.58 2.435 ;
      RECT 21.47 2.145 21.76 2.435 ;
      RECT 26.835 2.145 27.125 2.435 ;
      RECT 33.465 2.145 33.755 2.435 ;
      RECT 5.745 0.695 6.035 0.985 ;
      RECT 6.765 0.695 7.055 0.985 ;
      RECT 7.785 0.695 8.075 0.985 ;
      RECT 10.345 0.695 10.635 0.985 ;
      RECT 11.365 0.695 11.655 0.985 ;
      RECT 12.385 0.695 12.675 0.985 ;
      RECT 6.255 1.115 6.545 1.405 ;
      RECT 7.275 1.535 7.565 1.825 ;
      RECT 10.855 1.115 11.145 1.405 ;
      RECT 11.875 1.535 12.165 1.825 ;
      RECT 0.575 1.535 0.865 1.825 ;
      RECT 0.57 1.14 0.87 1.68 ;
      RECT 14.495 1.535 14.785 1.825 ;
      RECT 14.49 1.14 14.79 1.68 ;
      RECT 6.255 2.145 6.545 2.435 ;
      RECT 11.875 2.145 12.165 2.435 ;
      RECT 7.27 2.14 7.57 3.09 ;
      RECT 7.275 2.795 7.565 3.085 ;
      RECT 10.85 2.14 11.15 3.09 ;
      RECT 10.855 2.795 11.145 3.085 ;
      RECT 9.23 2.005 9.49 3.085 ;
      RECT 9.71 2.005 9.97 3.085 ;
      RECT 9.215 2.145 9.505 2.435 ;
      RECT 9.695 2.795 9.985 3.085 ;
      RECT 6.505 3.53 6.805 3.83 ;
      RECT 6.29 4.025 6.51 5.305 ;
      RECT 7.595 3.53 7.895 3.83 ;
      RECT 7.89 4.025 8.11 5.305 ;
      RECT 6.51 3.535 6.8 3.825 ;
      RECT 7.6 3.535 7.89 3.825 ;
      RECT 7.855 4.475 8.145 4.765 ;
      RECT 12.195 3.53 12.495 3.83 ;
      RECT 12.49 4.025 12.71 5.305 ;
      RECT 10.595 3.53 10.895 3.83 ;
      RECT 10.89 4.025 11.11 5.305 ;
      RECT 12.2 3.535 12.49 3.825 ;
      RECT 10.6 3.535 10.89 3.825 ;
      RECT 10.855 4.475 11.145 4.765 ;
      RECT 6.255 4.475 6.545 4.765 ;
      RECT 12.455 4.475 12.745 4.765 ;
      RECT 8.735 1.115 9.025 1.405 ;
      RECT 8.735 3.535 9.025 3.825 ;
      RECT 8.73 1.11 9.03 3.83 ;
      RECT 12.845 1.115 13.135 1.405 ;
      RECT 12.845 3.535 13.135 3.825 ;
      RECT 12.84 1.11 13.14 3.83 ;
      RECT 16.65 4.85 16.91 5.31 ;
      RECT 19.81 4.85 20.07 5.31 ;
      RECT 20.29 4.85 20.55 5.31 ;
      RECT 23.45 4.85 23.71 5.31 ;
      RECT 23.93 4.85 24.19 5.31 ;
      RECT 27.09 4.85 27.35 5.31 ;
      RECT 27.57 4.85 27.83 5.31 ;
      RECT 30.73 4.85 30.99 5.31 ;
      RECT 19.81 4.85 20.55 5.31 ;
      RECT 23.45 4.85 24.19 5.31 ;
      RECT 27.09 4.85 27.83 5.31 ;
      RECT 16.635 4.935 16.925 5.225 ;
      RECT 30.715 4.935 31.005 5.225 ;
      RECT 5.075 2.4 5.375 2.7 ;
      RECT 13.59 2.4 13.89 2.7 ;
      RECT 20.66 2.4 20.96 2.7 ;
      RECT 25.84 2.4 26.14 2.7 ;
      RECT 32.22 2.4 32.52 2.7 ;
      RECT 5.075 3.18 5.375 3.48 ;
      RECT 13.59 3.18 13.89 3.48 ;
      RECT 16.03 3.18 16.33 3.48 ;
      RECT 21.83 3.18 22.13 3.48 ;
      RECT 27.63 3.18 27.93 3.48 ;
      RECT 33.63 3.18 33.93 3.48 ;
    LAYER Metal2 ;
      RECT 2.975 0.69 3.265 0.99 ;
      RECT 3.995 0.69 4.285 0.99 ;
      RECT 3.01 0.69 4.25 0.99 ;
      RECT 2.975 4.68 3.265 4.98 ;
      RECT 3.995 4.68 4.285 4.98 ;
      RECT 3.01 4.68 4.25 4.98 ;
      RECT 1.055 2.795 1.345 3.085 ;
      RECT 2.495 2.795 2.785 3.085 ;
      RECT 1.05 2.79 2.79 3.09 ;
      RECT 16.545 0.69 16.835 0.99 ;
      RECT 17.565 0.69 17.855 0.99 ;
      RECT 18.585 0.69 18.875 0.99 ;
      RECT 19.605 0.69 19.895 0.99 ;
      RECT 16.58 0.69 19.86 0.99 ;
      RECT 21.725 0.69 22.015 0.99 ;
      RECT 22.745 0.69 23.035 0.99 ;
      RECT 23.765 0.69 24.055 0.99 ;
      RECT 24.785 0.69 25.075 0.99 ;
      RECT 21.76 0.69 25.04 0.99 ;
      RECT 16.035 1.41 16.325 1.71 ;
      RECT 17.055 1.41 17.345 1.71 ;
      RECT 18.075 1.41 18.365 1.71 ;
      RECT 19.095 1.41 19.385 1.71 ;
      RECT 20.115 1.41 20.405 1.71 ;
      RECT 16.07 1.41 20.37 1.71 ;
      RECT 21.215 1.41 21.505 1.71 ;
      RECT 22.235 1.41 22.525 1.71 ;
      RECT 23.255 1.41 23.545 1.71 ;
      RECT 24.275 1.41 24.565 1.71 ;
      RECT 25.295 1.41 25.585 1.71 ;
      RECT 21.25 1.41 25.55 1.71 ;
      RECT 27.275 1.41 27.565 1.71 ;
      RECT 29.035 1.41 29.325 1.71 ;
      RECT 30.795 1.41 31.085 1.71 ;
      RECT 27.31 1.41 31.05 1.71 ;
      RECT 16.18 1.41 30.94 1.71 ;
      RECT 16.29 2.145 16.58 2.435 ;
      RECT 21.47 2.145 21.76 2.435 ;
      RECT 26.835 2.145 27.125 2.435 ;
      RECT 33.465 2.145 33.755 2.435 ;
      RECT 16.285 2.14 33.76 2.44 ;
      RECT 5.745 0.74 6.035 0.94 ;
      RECT 6.765 0.74 7.055 0.94 ;
      RECT 7.785 0.74 8.075 0.94 ;
      RECT 5.78 0.74 8.48 0.94 ;
      RECT 8.235 0.74 8.525 0.94 ;
      RECT 20.665 0.74 20.955 0.94 ;
      RECT 20.71 0.74 21.97 0.94 ;
      RECT 10.345 0.74 10.635 0.94 ;
      RECT 11.365 0.74 11.655 0.94 ;
      RECT 12.385 0.74 12.675 0.94 ;
      RECT 10.38 0.74 12.64 0.94 ;
      RECT 10.39 0.74 16.79 0.94 ;
      RECT 6.255 1.16 6.545 1.36 ;
      RECT 6.29 1.16 8.88 1.36 ;
      RECT 7.275 1.58 7.565 1.78 ;
      RECT 0.59 1.58 7.53 1.78 ;
      RECT 10.855 1.16 11.145 1.36 ;
      RECT 10.89 1.16 12.99 1.36 ;
      RECT 11.875 1.58 12.165 1.78 ;
      RECT 11.91 1.58 14.77 1.78 ;
      RECT 0.575 1.58 0.865 1.78 ;
      RECT 14.495 1.58 14.785 1.78 ;
      RECT 6.255 2.145 6.545 2.435 ;
      RECT 11.875 2.145 12.165 2.435 ;
      RECT 6.25 2.14 12.17 2.44 ;
      RECT 7.275 2.795 7.565 3.085 ;
      RECT 10.855 2.795 11.145 3.085 ;
      RECT 7.27 2.79 11.15 3.09 ;
      RECT 9.215 2.145 9.505 2.435 ;
      RECT 9.695 2.795 9.985 3.085 ;
      RECT 6.51 3.535 6.8 3.825 ;
      RECT 7.6 3.535 7.89 3.825 ;
      RECT 7.855 4.47 8.145 4.77 ;
      RECT 7.89 4.47 8.11 4.77 ;
      RECT 7.85 3.53 8.15 4.77 ;
      RECT 12.2 3.535 12.49 3.825 ;
      RECT 10.6 3.535 10.89 3.825 ;
      RECT 10.855 4.47 11.145 4.77 ;
      RECT 10.89 4.47 11.11 4.77 ;
      RECT 10.85 3.53 11.15 4.77 ;
      RECT 6.255 4.47 6.545 4.77 ;
      RECT 5.075 4.47 6.51 4.77 ;
      RECT 12.455 4.47 12.745 4.77 ;
      RECT 12.49 4.47 13.69 4.77 ;
      RECT 6.505 3.53 9.03 3.83 ;
      RECT 10.595 3.53 13.14 3.83 ;
      RECT 8.735 1.16 9.025 1.36 ;
      RECT 8.735 3.535 9.025 3.825 ;
      RECT 12.845 1.16 13.135 1.36 ;
      RECT 12.845 3.535 13.135 3.825 ;
      RECT 5.075 1.53 5.375 4.77 ;
      RECT 13.39 1.53 13.69 4.77 ;
      RECT 16.635 4.935 16.925 5.225 ;
      RECT 16.63 2.79 16.93 5.23 ;
      RECT 16.635 2.795 16.925 3.085 ;
      RECT 30.715 4.935 31.005 5.225 ;
      RECT 30.71 2.14 31.01 5.23 ;
    LAYER Metal3 ;
      RECT 8.235 0.695 8.525 0.985 ;
      RECT 20.665 0.695 20.955 0.985 ;
      RECT 8.28 0.74 20.91 0.94 ;
  END
END eph_m2c_x2

END LIBRARY
