# Written by gen/ephgen from the description of eph_cmlbias. Rebuild with make cells.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eph_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END eph_core

MACRO eph_cmlbias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eph_cmlbias 0 0 ;
  SIZE 60.48 BY 5.88 ;
  SYMMETRY X Y ;
  SITE eph_core ;
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.0710 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.84 60.375 3.04 ;
        RECT 4.955 2.795 5.245 3.085 ;
        RECT 34.08 2.795 34.37 3.085 ;
        RECT 42.085 2.795 42.375 3.085 ;
        RECT 46.575 2.795 46.865 3.085 ;
        RECT 57.195 2.795 57.485 3.085 ;
        RECT 48.085 2.795 48.375 3.085 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 60.48 6.1 ;
        RECT 14.535 2.14 14.835 2.44 ;
        RECT 14.54 2.145 14.83 2.435 ;
        RECT 47.24 4.025 47.46 5.305 ;
        RECT 49 4.025 49.22 5.305 ;
        RECT 50.76 4.025 50.98 5.305 ;
        RECT 52.52 4.025 52.74 5.305 ;
        RECT 53.66 4.025 53.88 5.305 ;
        RECT 55.42 4.025 55.64 5.305 ;
        RECT 57.18 4.025 57.4 5.305 ;
        RECT 58.94 4.025 59.16 5.305 ;
        RECT 47.24 4.025 47.46 5.88 ;
        RECT 49 4.025 49.22 5.88 ;
        RECT 50.76 4.025 50.98 5.88 ;
        RECT 52.52 4.025 52.74 5.88 ;
        RECT 53.66 4.025 53.88 5.88 ;
        RECT 55.42 4.025 55.64 5.88 ;
        RECT 57.18 4.025 57.4 5.88 ;
        RECT 58.94 4.025 59.16 5.88 ;
        RECT 1.1 4.85 1.36 5.31 ;
        RECT 29.74 3.75 30 4.21 ;
        RECT 30.22 3.75 30.48 4.21 ;
        RECT 29.74 3.75 30.48 4.21 ;
        RECT 1.1 5.31 1.36 5.88 ;
        RECT 29.965 3.835 30.255 4.125 ;
        RECT 30.66 4.385 30.95 4.675 ;
        RECT 30.66 4.385 30.95 5.88 ;
        RECT 14.54 4.385 14.83 4.675 ;
        RECT 14.54 4.385 14.83 5.88 ;
      LAYER Metal2 ;
        RECT 14.54 2.145 14.83 2.435 ;
        RECT 29.965 3.835 30.255 4.125 ;
        RECT 29.96 3.83 30.26 4.68 ;
        RECT 29.96 4.38 30.955 4.68 ;
        RECT 30.66 4.385 30.95 4.675 ;
        RECT 14.535 2.14 14.835 4.68 ;
        RECT 14.535 4.38 14.835 4.68 ;
        RECT 14.54 4.385 14.83 4.675 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 60.48 0.22 ;
        RECT 0.58 0.64 0.8 1.92 ;
        RECT 3.06 0.64 3.28 1.92 ;
        RECT 39.04 0.665 39.26 1.945 ;
        RECT 40.8 0.665 41.02 1.945 ;
        RECT 42.56 0.665 42.78 1.945 ;
        RECT 44.32 0.665 44.54 1.945 ;
        RECT 45.42 0.59 45.64 1.87 ;
        RECT 47.8 0.59 48.02 1.87 ;
        RECT 50.18 0.59 50.4 1.87 ;
        RECT 52.56 0.59 52.78 1.87 ;
        RECT 53.66 0.59 53.88 1.87 ;
        RECT 56.04 0.59 56.26 1.87 ;
        RECT 58.42 0.59 58.64 1.87 ;
        RECT 0.58 0 0.8 1.92 ;
        RECT 3.06 0 3.28 1.92 ;
        RECT 39.04 0 39.26 1.945 ;
        RECT 40.8 0 41.02 1.945 ;
        RECT 42.56 0 42.78 1.945 ;
        RECT 44.32 0 44.54 1.945 ;
        RECT 45.42 0 45.64 1.87 ;
        RECT 50.18 0 50.4 1.87 ;
        RECT 53.66 0 53.88 1.87 ;
        RECT 58.42 0 58.64 1.87 ;
        RECT 47.8 0 48.02 1.87 ;
        RECT 52.56 0 52.78 1.87 ;
        RECT 56.04 0 56.26 1.87 ;
        RECT 44.3 4.85 44.56 5.31 ;
        RECT 44.285 4.935 44.575 5.225 ;
        RECT 44.285 1.055 44.575 1.345 ;
      LAYER Metal2 ;
        RECT 44.285 4.935 44.575 5.225 ;
        RECT 44.28 1.05 44.58 5.23 ;
        RECT 44.285 1.055 44.575 1.345 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.23 2.14 1.53 2.44 ;
      RECT 1.96 0.64 2.18 1.92 ;
      RECT 3.71 2.14 4.01 2.44 ;
      RECT 4.44 0.64 4.66 1.92 ;
      RECT 6.13 2.14 6.43 2.44 ;
      RECT 7.39 2.14 7.69 2.44 ;
      RECT 5.54 0.64 5.76 1.92 ;
      RECT 6.17 0.64 6.39 1.92 ;
      RECT 6.8 0.64 7.02 1.92 ;
      RECT 7.43 0.64 7.65 1.92 ;
      RECT 8.06 0.64 8.28 1.92 ;
      RECT 11.26 0.59 11.48 1.87 ;
      RECT 11.77 0.59 11.99 1.87 ;
      RECT 12.28 0.59 12.5 1.87 ;
      RECT 12.79 0.59 13.01 1.87 ;
      RECT 13.3 0.59 13.52 1.87 ;
      RECT 13.81 0.59 14.03 1.87 ;
      RECT 14.32 0.59 14.54 1.87 ;
      RECT 14.83 0.59 15.05 1.87 ;
      RECT 15.34 0.59 15.56 1.87 ;
      RECT 15.85 0.59 16.07 1.87 ;
      RECT 16.36 0.59 16.58 1.87 ;
      RECT 16.87 0.59 17.09 1.87 ;
      RECT 17.38 0.59 17.6 1.87 ;
      RECT 23.795 2.14 24.095 2.44 ;
      RECT 18.48 0.59 18.7 1.87 ;
      RECT 18.99 0.59 19.21 1.87 ;
      RECT 19.5 0.59 19.72 1.87 ;
      RECT 20.01 0.59 20.23 1.87 ;
      RECT 20.52 0.59 20.74 1.87 ;
      RECT 21.03 0.59 21.25 1.87 ;
      RECT 21.54 0.59 21.76 1.87 ;
      RECT 22.05 0.59 22.27 1.87 ;
      RECT 22.56 0.59 22.78 1.87 ;
      RECT 23.07 0.59 23.29 1.87 ;
      RECT 23.58 0.59 23.8 1.87 ;
      RECT 24.09 0.59 24.31 1.87 ;
      RECT 24.6 0.59 24.82 1.87 ;
      RECT 25.11 0.59 25.33 1.87 ;
      RECT 25.62 0.59 25.84 1.87 ;
      RECT 26.13 0.59 26.35 1.87 ;
      RECT 26.64 0.59 26.86 1.87 ;
      RECT 27.15 0.59 27.37 1.87 ;
      RECT 27.66 0.59 27.88 1.87 ;
      RECT 28.17 0.59 28.39 1.87 ;
      RECT 28.68 0.59 28.9 1.87 ;
      RECT 34.075 2.14 34.375 2.44 ;
      RECT 29.78 0.59 30 1.87 ;
      RECT 30.29 0.59 30.51 1.87 ;
      RECT 30.8 0.59 31.02 1.87 ;
      RECT 31.31 0.59 31.53 1.87 ;
      RECT 31.82 0.59 32.04 1.87 ;
      RECT 32.33 0.59 32.55 1.87 ;
      RECT 32.84 0.59 33.06 1.87 ;
      RECT 33.35 0.59 33.57 1.87 ;
      RECT 33.86 0.59 34.08 1.87 ;
      RECT 34.37 0.59 34.59 1.87 ;
      RECT 34.88 0.59 35.1 1.87 ;
      RECT 35.39 0.59 35.61 1.87 ;
      RECT 35.9 0.59 36.12 1.87 ;
      RECT 36.41 0.59 36.63 1.87 ;
      RECT 36.92 0.59 37.14 1.87 ;
      RECT 37.43 0.59 37.65 1.87 ;
      RECT 37.94 0.59 38.16 1.87 ;
      RECT 42.08 2.14 42.38 2.44 ;
      RECT 39.92 0.665 40.14 1.945 ;
      RECT 41.68 0.665 41.9 1.945 ;
      RECT 43.44 0.665 43.66 1.945 ;
      RECT 46.57 2.14 46.87 2.44 ;
      RECT 57.19 2.14 57.49 2.44 ;
      RECT 4.405 0.695 4.695 0.985 ;
      RECT 5.505 0.695 5.795 0.985 ;
      RECT 6.765 0.695 7.055 0.985 ;
      RECT 8.025 0.695 8.315 0.985 ;
      RECT 6.135 1.535 6.425 1.825 ;
      RECT 7.395 1.115 7.685 1.405 ;
      RECT 11.735 0.695 12.025 0.985 ;
      RECT 12.755 0.695 13.045 0.985 ;
      RECT 13.775 0.695 14.065 0.985 ;
      RECT 14.795 0.695 15.085 0.985 ;
      RECT 15.815 0.695 16.105 0.985 ;
      RECT 16.835 0.695 17.125 0.985 ;
      RECT 11.225 1.415 11.515 1.705 ;
      RECT 12.245 1.415 12.535 1.705 ;
      RECT 13.265 1.415 13.555 1.705 ;
      RECT 14.285 1.415 14.575 1.705 ;
      RECT 15.305 1.415 15.595 1.705 ;
      RECT 16.325 1.415 16.615 1.705 ;
      RECT 17.345 1.415 17.635 1.705 ;
      RECT 18.955 1.415 19.245 1.705 ;
      RECT 19.975 1.415 20.265 1.705 ;
      RECT 20.995 1.415 21.285 1.705 ;
      RECT 22.015 1.415 22.305 1.705 ;
      RECT 23.035 1.415 23.325 1.705 ;
      RECT 24.055 1.415 24.345 1.705 ;
      RECT 25.075 1.415 25.365 1.705 ;
      RECT 26.095 1.415 26.385 1.705 ;
      RECT 27.115 1.415 27.405 1.705 ;
      RECT 28.135 1.415 28.425 1.705 ;
      RECT 18.445 0.695 18.735 0.985 ;
      RECT 19.465 0.695 19.755 0.985 ;
      RECT 20.485 0.695 20.775 0.985 ;
      RECT 21.505 0.695 21.795 0.985 ;
      RECT 22.525 0.695 22.815 0.985 ;
      RECT 23.545 0.695 23.835 0.985 ;
      RECT 24.565 0.695 24.855 0.985 ;
      RECT 25.585 0.695 25.875 0.985 ;
      RECT 26.605 0.695 26.895 0.985 ;
      RECT 27.625 0.695 27.915 0.985 ;
      RECT 28.645 0.695 28.935 0.985 ;
      RECT 30.255 0.695 30.545 0.985 ;
      RECT 31.275 0.695 31.565 0.985 ;
      RECT 32.295 0.695 32.585 0.985 ;
      RECT 33.315 0.695 33.605 0.985 ;
      RECT 34.335 0.695 34.625 0.985 ;
      RECT 35.355 0.695 35.645 0.985 ;
      RECT 36.375 0.695 36.665 0.985 ;
      RECT 37.395 0.695 37.685 0.985 ;
      RECT 29.745 1.415 30.035 1.705 ;
      RECT 30.765 1.415 31.055 1.705 ;
      RECT 31.785 1.415 32.075 1.705 ;
      RECT 32.805 1.415 33.095 1.705 ;
      RECT 33.825 1.415 34.115 1.705 ;
      RECT 34.845 1.415 35.135 1.705 ;
      RECT 35.865 1.415 36.155 1.705 ;
      RECT 36.885 1.415 37.175 1.705 ;
      RECT 37.905 1.415 38.195 1.705 ;
      RECT 39.885 1.415 40.175 1.705 ;
      RECT 41.645 1.415 41.935 1.705 ;
      RECT 43.405 1.415 43.695 1.705 ;
      RECT 1.235 2.145 1.525 2.435 ;
      RECT 3.715 2.145 4.005 2.435 ;
      RECT 23.8 2.145 24.09 2.435 ;
      RECT 34.08 2.145 34.37 2.435 ;
      RECT 42.085 2.145 42.375 2.435 ;
      RECT 46.575 2.145 46.865 2.435 ;
      RECT 57.195 2.145 57.485 2.435 ;
      RECT 7.395 2.145 7.685 2.435 ;
      RECT 6.13 2.14 6.43 3.09 ;
      RECT 6.135 2.795 6.425 3.085 ;
      RECT 1.925 1.415 2.215 1.705 ;
      RECT 49.4 3.53 49.7 3.83 ;
      RECT 48.12 4.025 48.34 5.305 ;
      RECT 49.88 4.025 50.1 5.305 ;
      RECT 51.64 4.025 51.86 5.305 ;
      RECT 54.06 3.53 54.36 3.83 ;
      RECT 54.54 4.025 54.76 5.305 ;
      RECT 56.3 4.025 56.52 5.305 ;
      RECT 58.06 4.025 58.28 5.305 ;
      RECT 48.085 4.475 48.375 4.765 ;
      RECT 49.845 4.475 50.135 4.765 ;
      RECT 51.605 4.475 51.895 4.765 ;
      RECT 54.505 4.475 54.795 4.765 ;
      RECT 56.265 4.475 56.555 4.765 ;
      RECT 58.025 4.475 58.315 4.765 ;
      RECT 49.405 3.535 49.695 3.825 ;
      RECT 54.065 3.535 54.355 3.825 ;
      RECT 4.26 4.85 4.52 5.31 ;
      RECT 4.74 4.85 5 5.31 ;
      RECT 7.9 4.85 8.16 5.31 ;
      RECT 8.38 4.85 8.64 5.31 ;
      RECT 11.54 4.85 11.8 5.31 ;
      RECT 12.02 4.85 12.28 5.31 ;
      RECT 15.18 4.85 15.44 5.31 ;
      RECT 15.66 4.85 15.92 5.31 ;
      RECT 18.82 4.85 19.08 5.31 ;
      RECT 19.3 4.85 19.56 5.31 ;
      RECT 22.46 4.85 22.72 5.31 ;
      RECT 22.94 4.85 23.2 5.31 ;
      RECT 26.1 4.85 26.36 5.31 ;
      RECT 26.58 4.85 26.84 5.31 ;
      RECT 29.74 4.85 30 5.31 ;
      RECT 30.22 4.85 30.48 5.31 ;
      RECT 33.38 4.85 33.64 5.31 ;
      RECT 33.86 4.85 34.12 5.31 ;
      RECT 37.02 4.85 37.28 5.31 ;
      RECT 37.5 4.85 37.76 5.31 ;
      RECT 40.66 4.85 40.92 5.31 ;
      RECT 41.14 4.85 41.4 5.31 ;
      RECT 4.26 4.85 5 5.31 ;
      RECT 7.9 4.85 8.64 5.31 ;
      RECT 11.54 4.85 12.28 5.31 ;
      RECT 15.18 4.85 15.92 5.31 ;
      RECT 18.82 4.85 19.56 5.31 ;
      RECT 22.46 4.85 23.2 5.31 ;
      RECT 26.1 4.85 26.84 5.31 ;
      RECT 29.74 4.85 30.48 5.31 ;
      RECT 33.38 4.85 34.12 5.31 ;
      RECT 37.02 4.85 37.76 5.31 ;
      RECT 40.66 4.85 41.4 5.31 ;
      RECT 1.1 3.75 1.36 4.21 ;
      RECT 4.26 3.75 4.52 4.21 ;
      RECT 4.74 3.75 5 4.21 ;
      RECT 7.9 3.75 8.16 4.21 ;
      RECT 8.38 3.75 8.64 4.21 ;
      RECT 11.54 3.75 11.8 4.21 ;
      RECT 12.02 3.75 12.28 4.21 ;
      RECT 15.18 3.75 15.44 4.21 ;
      RECT 15.66 3.75 15.92 4.21 ;
      RECT 18.82 3.75 19.08 4.21 ;
      RECT 19.3 3.75 19.56 4.21 ;
      RECT 22.46 3.75 22.72 4.21 ;
      RECT 22.94 3.75 23.2 4.21 ;
      RECT 26.1 3.75 26.36 4.21 ;
      RECT 26.58 3.75 26.84 4.21 ;
      RECT 4.26 3.75 5 4.21 ;
      RECT 7.9 3.75 8.64 4.21 ;
      RECT 11.54 3.75 12.28 4.21 ;
      RECT 15.18 3.75 15.92 4.21 ;
      RECT 18.82 3.75 19.56 4.21 ;
      RECT 22.46 3.75 23.2 4.21 ;
      RECT 26.1 3.75 26.84 4.21 ;
      RECT 33.38 3.75 33.64 4.21 ;
      RECT 8.125 4.935 8.415 5.225 ;
      RECT 11.765 4.935 12.055 5.225 ;
      RECT 1.085 3.835 1.375 4.125 ;
      RECT 33.365 3.835 33.655 4.125 ;
      RECT 2.47 2.4 2.77 2.7 ;
      RECT 10.67 2.4 10.97 2.7 ;
      RECT 17.89 2.4 18.19 2.7 ;
      RECT 29.19 2.4 29.49 2.7 ;
      RECT 38.45 2.4 38.75 2.7 ;
      RECT 44.83 2.4 45.13 2.7 ;
      RECT 53.07 2.4 53.37 2.7 ;
      RECT 4.48 3.18 4.78 3.48 ;
      RECT 11.76 3.18 12.06 3.48 ;
      RECT 19.04 3.18 19.34 3.48 ;
      RECT 26.32 3.18 26.62 3.48 ;
      RECT 33.6 3.18 33.9 3.48 ;
      RECT 38.45 3.18 38.75 3.48 ;
      RECT 44.83 3.18 45.13 3.48 ;
      RECT 53.05 3.18 53.35 3.48 ;
    LAYER Metal2 ;
      RECT 4.405 0.74 4.695 0.94 ;
      RECT 4.44 0.74 4.66 0.94 ;
      RECT 5.505 0.74 5.795 0.94 ;
      RECT 6.765 0.74 7.055 0.94 ;
      RECT 8.025 0.74 8.315 0.94 ;
      RECT 5.54 0.74 8.28 0.94 ;
      RECT 4.55 0.74 8.17 0.94 ;
      RECT 6.135 1.58 6.425 1.78 ;
      RECT 4.95 1.58 6.39 1.78 ;
      RECT 7.395 1.16 7.685 1.36 ;
      RECT 7.43 1.16 8.85 1.36 ;
      RECT 11.735 0.69 12.025 0.99 ;
      RECT 12.755 0.69 13.045 0.99 ;
      RECT 13.775 0.69 14.065 0.99 ;
      RECT 14.795 0.69 15.085 0.99 ;
      RECT 15.815 0.69 16.105 0.99 ;
      RECT 16.835 0.69 17.125 0.99 ;
      RECT 9.1 0.69 17.09 0.99 ;
      RECT 11.225 1.41 11.515 1.71 ;
      RECT 12.245 1.41 12.535 1.71 ;
      RECT 13.265 1.41 13.555 1.71 ;
      RECT 14.285 1.41 14.575 1.71 ;
      RECT 15.305 1.41 15.595 1.71 ;
      RECT 16.325 1.41 16.615 1.71 ;
      RECT 17.345 1.41 17.635 1.71 ;
      RECT 11.26 1.41 17.6 1.71 ;
      RECT 18.955 1.41 19.245 1.71 ;
      RECT 19.975 1.41 20.265 1.71 ;
      RECT 20.995 1.41 21.285 1.71 ;
      RECT 22.015 1.41 22.305 1.71 ;
      RECT 23.035 1.41 23.325 1.71 ;
      RECT 24.055 1.41 24.345 1.71 ;
      RECT 25.075 1.41 25.365 1.71 ;
      RECT 26.095 1.41 26.385 1.71 ;
      RECT 27.115 1.41 27.405 1.71 ;
      RECT 28.135 1.41 28.425 1.71 ;
      RECT 18.99 1.41 28.39 1.71 ;
      RECT 11.37 1.41 28.28 1.71 ;
      RECT 18.445 0.69 18.735 0.99 ;
      RECT 19.465 0.69 19.755 0.99 ;
      RECT 20.485 0.69 20.775 0.99 ;
      RECT 21.505 0.69 21.795 0.99 ;
      RECT 22.525 0.69 22.815 0.99 ;
      RECT 23.545 0.69 23.835 0.99 ;
      RECT 24.565 0.69 24.855 0.99 ;
      RECT 25.585 0.69 25.875 0.99 ;
      RECT 26.605 0.69 26.895 0.99 ;
      RECT 27.625 0.69 27.915 0.99 ;
      RECT 28.645 0.69 28.935 0.99 ;
      RECT 18.48 0.69 28.9 0.99 ;
      RECT 30.255 0.69 30.545 0.99 ;
      RECT 31.275 0.69 31.565 0.99 ;
      RECT 32.295 0.69 32.585 0.99 ;
      RECT 33.315 0.69 33.605 0.99 ;
      RECT 34.335 0.69 34.625 0.99 ;
      RECT 35.355 0.69 35.645 0.99 ;
      RECT 36.375 0.69 36.665 0.99 ;
      RECT 37.395 0.69 37.685 0.99 ;
      RECT 30.29 0.69 37.65 0.99 ;
      RECT 18.59 0.69 37.54 0.99 ;
      RECT 29.745 1.41 30.035 1.71 ;
      RECT 30.765 1.41 31.055 1.71 ;
      RECT 31.785 1.41 32.075 1.71 ;
      RECT 32.805 1.41 33.095 1.71 ;
      RECT 33.825 1.41 34.115 1.71 ;
      RECT 34.845 1.41 35.135 1.71 ;
      RECT 35.865 1.41 36.155 1.71 ;
      RECT 36.885 1.41 37.175 1.71 ;
      RECT 37.905 1.41 38.195 1.71 ;
      RECT 29.78 1.41 38.16 1.71 ;
      RECT 39.885 1.41 40.175 1.71 ;
      RECT 41.645 1.41 41.935 1.71 ;
      RECT 43.405 1.41 43.695 1.71 ;
      RECT 39.92 1.41 43.66 1.71 ;
      RECT 29.89 1.41 43.55 1.71 ;
      RECT 1.235 2.145 1.525 2.435 ;
      RECT 3.715 2.145 4.005 2.435 ;
      RECT 23.8 2.145 24.09 2.435 ;
      RECT 34.08 2.145 34.37 2.435 ;
      RECT 42.085 2.145 42.375 2.435 ;
      RECT 46.575 2.145 46.865 2.435 ;
      RECT 57.195 2.145 57.485 2.435 ;
      RECT 7.395 2.145 7.685 2.435 ;
      RECT 6.135 2.795 6.425 3.085 ;
      RECT 1.925 1.415 2.215 1.705 ;
      RECT 1.92 1.41 2.22 2.44 ;
      RECT 4.95 1.53 5.25 3.09 ;
      RECT 4.955 2.795 5.245 3.085 ;
      RECT 34.075 2.14 34.375 3.09 ;
      RECT 34.08 2.795 34.37 3.085 ;
      RECT 42.08 2.14 42.38 3.09 ;
      RECT 42.085 2.795 42.375 3.085 ;
      RECT 46.57 2.14 46.87 3.09 ;
      RECT 46.575 2.795 46.865 3.085 ;
      RECT 57.19 2.14 57.49 3.09 ;
      RECT 57.195 2.795 57.485 3.085 ;
      RECT 9.1 0.69 9.4 3.55 ;
      RECT 7.39 2.14 9.4 2.44 ;
      RECT 8.555 1.115 8.845 1.405 ;
      RECT 48.085 4.47 48.375 4.77 ;
      RECT 49.845 4.47 50.135 4.77 ;
      RECT 51.605 4.47 51.895 4.77 ;
      RECT 48.12 4.47 51.86 4.77 ;
      RECT 54.505 4.47 54.795 4.77 ;
      RECT 56.265 4.47 56.555 4.77 ;
      RECT 58.025 4.47 58.315 4.77 ;
      RECT 54.54 4.47 58.28 4.77 ;
      RECT 49.405 3.535 49.695 3.825 ;
      RECT 54.065 3.535 54.355 3.825 ;
      RECT 49.4 3.53 54.8 3.83 ;
      RECT 54.5 3.53 54.8 4.77 ;
      RECT 48.08 2.79 48.38 4.77 ;
      RECT 48.085 2.795 48.375 3.085 ;
      RECT 49.405 1.955 49.695 2.245 ;
      RECT 49.4 1.95 49.7 3.83 ;
      RECT 8.125 4.935 8.415 5.225 ;
      RECT 8.12 3.73 8.42 5.23 ;
      RECT 8.125 3.735 8.415 4.025 ;
      RECT 23.8 3.735 24.09 4.025 ;
      RECT 23.795 2.14 24.095 4.03 ;
      RECT 11.765 4.935 12.055 5.225 ;
      RECT 11.76 4.21 12.06 5.23 ;
      RECT 11.765 4.215 12.055 4.505 ;
      RECT 6.135 4.215 6.425 4.505 ;
      RECT 6.13 2.79 6.43 4.51 ;
      RECT 1.085 3.835 1.375 4.125 ;
      RECT 1.08 2.14 1.38 4.13 ;
      RECT 1.08 2.14 4.01 2.44 ;
      RECT 33.365 3.835 33.655 4.125 ;
      RECT 33.36 3.25 33.66 4.13 ;
      RECT 33.365 3.255 33.655 3.545 ;
      RECT 9.105 3.255 9.395 3.545 ;
    LAYER Metal3 ;
      RECT 8.555 1.115 8.845 1.405 ;
      RECT 8.6 1.16 8.8 2.2 ;
      RECT 49.405 1.955 49.695 2.245 ;
      RECT 8.6 2 49.695 2.2 ;
      RECT 8.125 3.735 8.415 4.025 ;
      RECT 23.8 3.735 24.09 4.025 ;
      RECT 8.125 3.78 24.09 3.98 ;
      RECT 11.765 4.215 12.055 4.505 ;
      RECT 6.135 4.215 6.425 4.505 ;
      RECT 6.135 4.26 12.055 4.46 ;
      RECT 33.365 3.255 33.655 3.545 ;
      RECT 9.105 3.255 9.395 3.545 ;
      RECT 9.105 3.3 33.655 3.5 ;
  END
END eph_cmlbias

END LIBRARY
