# relay_fa_dom: abstract written by relay slice relay_fa_dom from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_fa_dom
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_fa_dom 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.145 2.2 12.095 2.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.665 1.36 12.835 1.56 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.885 1.78 13.575 1.98 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.13 0.52 7.89 0.72 ;
    END
  END CLK
  PIN CLKS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.87 0.94 8.63 1.14 ;
    END
  END CLKS
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.8 3.04 2.475 3.24 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.155 2.62 11.355 2.82 ;
    END
  END CO_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.765 2.2 16.9 2.4 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 1.51 2.595 1.67 3.56 ;
        RECT 2.99 2.595 3.15 3.56 ;
        RECT 7.8 2.495 7.96 3.56 ;
        RECT 14.09 2.595 14.25 3.56 ;
        RECT 15.57 2.595 15.73 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 1.51 0.22 1.67 1.1 ;
        RECT 7.8 0.22 7.96 0.97 ;
        RECT 15.57 0.22 15.73 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 2.575 0.405 2.865 ;
      RECT 0.22 2.46 0.38 2.575 ;
      RECT 0.22 2.865 0.38 3.08 ;
      RECT 0.84 2.995 1.05 3.285 ;
      RECT 0.865 2.07 1.025 2.995 ;
      RECT 1.855 2.575 2.065 2.865 ;
      RECT 1.88 1.67 2.04 2.575 ;
      RECT 2.225 2.995 2.435 3.285 ;
      RECT 2.25 0.84 2.41 2.995 ;
      RECT 2.595 2.575 2.805 2.865 ;
      RECT 2.62 2.07 2.78 2.575 ;
      RECT 3.335 0.475 3.545 0.765 ;
      RECT 3.36 0.425 3.52 0.475 ;
      RECT 3.36 0.765 3.52 1.045 ;
      RECT 3.705 1.315 3.915 1.605 ;
      RECT 3.73 1.27 3.89 1.315 ;
      RECT 3.73 1.605 3.89 1.89 ;
      RECT 4.075 0.895 4.285 1.185 ;
      RECT 4.1 0.785 4.26 0.895 ;
      RECT 4.1 1.185 4.26 1.405 ;
      RECT 4.445 1.315 4.655 1.605 ;
      RECT 4.47 1.27 4.63 1.315 ;
      RECT 4.47 1.605 4.63 1.89 ;
      RECT 5.185 2.155 5.395 2.445 ;
      RECT 5.21 1.27 5.37 2.155 ;
      RECT 5.555 2.575 5.765 2.865 ;
      RECT 5.58 0.785 5.74 2.575 ;
      RECT 5.925 1.735 6.135 2.025 ;
      RECT 5.95 1.27 6.11 1.735 ;
      RECT 6.295 0.475 6.505 0.765 ;
      RECT 6.32 0.425 6.48 0.475 ;
      RECT 6.32 0.765 6.48 1.045 ;
      RECT 6.665 2.155 6.875 2.445 ;
      RECT 6.69 1.27 6.85 2.155 ;
      RECT 7.035 0.895 7.245 1.185 ;
      RECT 7.035 2.575 7.245 2.865 ;
      RECT 7.06 0.71 7.22 0.895 ;
      RECT 7.06 1.185 7.22 1.33 ;
      RECT 7.06 2.495 7.22 2.575 ;
      RECT 7.06 2.865 7.22 3.115 ;
      RECT 7.405 0.475 7.615 0.765 ;
      RECT 7.43 0.765 7.59 1.93 ;
      RECT 8.145 0.895 8.355 1.185 ;
      RECT 8.17 1.185 8.33 1.93 ;
      RECT 8.515 0.475 8.725 0.765 ;
      RECT 8.515 2.995 8.725 3.285 ;
      RECT 8.54 0.765 8.7 1.14 ;
      RECT 8.54 2.46 8.7 2.995 ;
      RECT 8.885 1.735 9.095 2.025 ;
      RECT 8.91 1.27 9.07 1.735 ;
      RECT 9.255 0.895 9.465 1.185 ;
      RECT 9.28 0.88 9.44 0.895 ;
      RECT 9.28 1.185 9.44 1.5 ;
      RECT 9.625 1.315 9.835 1.605 ;
      RECT 9.65 1.27 9.81 1.315 ;
      RECT 9.65 1.605 9.81 1.89 ;
      RECT 9.995 0.475 10.205 0.765 ;
      RECT 10.02 0.765 10.18 1.14 ;
      RECT 10.365 2.155 10.575 2.445 ;
      RECT 10.39 1.27 10.55 2.155 ;
      RECT 10.735 0.895 10.945 1.185 ;
      RECT 10.76 0.88 10.92 0.895 ;
      RECT 10.76 1.185 10.92 1.5 ;
      RECT 11.105 2.575 11.315 2.865 ;
      RECT 11.13 1.27 11.29 2.575 ;
      RECT 11.475 2.995 11.685 3.285 ;
      RECT 11.5 0.88 11.66 2.995 ;
      RECT 11.845 2.155 12.055 2.445 ;
      RECT 11.87 1.27 12.03 2.155 ;
      RECT 12.585 1.315 12.795 1.605 ;
      RECT 12.61 1.27 12.77 1.315 ;
      RECT 12.61 1.605 12.77 1.89 ;
      RECT 13.325 1.735 13.535 2.025 ;
      RECT 13.35 1.27 13.51 1.735 ;
      RECT 13.695 0.475 13.905 0.765 ;
      RECT 13.72 0.765 13.88 1.14 ;
      RECT 14.435 2.995 14.645 3.285 ;
      RECT 14.46 2.07 14.62 2.995 ;
      RECT 14.805 2.155 15.015 2.445 ;
      RECT 14.83 0.84 14.99 2.155 ;
      RECT 14.83 2.445 14.99 2.855 ;
      RECT 15.175 2.995 15.385 3.285 ;
      RECT 15.2 1.67 15.36 2.995 ;
      RECT 16.65 2.155 16.86 2.445 ;
      RECT 16.675 2.07 16.835 2.155 ;
      RECT 16.675 2.445 16.835 2.69 ;
      RECT 17.755 2.995 17.965 3.285 ;
      RECT 17.78 2.46 17.94 2.995 ;
    LAYER Metal2 ;
      RECT 3.295 0.52 6.545 0.72 ;
      RECT 4.035 0.94 7.285 1.14 ;
      RECT 8.475 0.52 13.945 0.72 ;
      RECT 8.475 3.04 18.005 3.24 ;
      RECT 9.215 0.94 10.985 1.14 ;
  END
END relay_fa_dom

END LIBRARY
