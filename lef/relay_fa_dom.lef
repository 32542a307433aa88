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
        RECT 2.005 2.2 11.355 2.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.525 1.36 12.095 1.56 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.745 1.78 12.835 1.98 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.99 0.52 4.75 0.72 ;
    END
  END CLK
  PIN CLKS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.05 0.94 13.81 1.14 ;
    END
  END CLKS
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.335 3.04 7.01 3.24 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.375 2.62 10.615 2.82 ;
    END
  END CO_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.395 2.2 16.53 2.4 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 4.66 2.595 4.82 3.56 ;
        RECT 6.14 2.595 6.3 3.56 ;
        RECT 13.72 2.595 13.88 3.56 ;
        RECT 15.2 2.595 15.36 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 4.66 0.22 4.82 0.97 ;
        RECT 13.72 0.22 13.88 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.475 0.405 0.765 ;
      RECT 0.22 0.425 0.38 0.475 ;
      RECT 0.22 0.765 0.38 1.045 ;
      RECT 0.565 1.315 0.775 1.605 ;
      RECT 0.59 1.27 0.75 1.315 ;
      RECT 0.59 1.605 0.75 1.89 ;
      RECT 0.935 0.895 1.145 1.185 ;
      RECT 0.96 0.785 1.12 0.895 ;
      RECT 0.96 1.185 1.12 1.405 ;
      RECT 1.305 1.315 1.515 1.605 ;
      RECT 1.33 1.27 1.49 1.315 ;
      RECT 1.33 1.605 1.49 1.89 ;
      RECT 2.045 2.155 2.255 2.445 ;
      RECT 2.07 1.27 2.23 2.155 ;
      RECT 2.415 2.575 2.625 2.865 ;
      RECT 2.44 0.785 2.6 2.575 ;
      RECT 2.785 1.735 2.995 2.025 ;
      RECT 2.81 1.27 2.97 1.735 ;
      RECT 3.155 0.475 3.365 0.765 ;
      RECT 3.18 0.425 3.34 0.475 ;
      RECT 3.18 0.765 3.34 1.045 ;
      RECT 3.525 2.155 3.735 2.445 ;
      RECT 3.55 1.27 3.71 2.155 ;
      RECT 3.895 0.895 4.105 1.185 ;
      RECT 3.895 2.575 4.105 2.865 ;
      RECT 3.92 0.71 4.08 0.895 ;
      RECT 3.92 1.185 4.08 1.33 ;
      RECT 3.92 2.495 4.08 2.575 ;
      RECT 3.92 2.865 4.08 3.115 ;
      RECT 4.265 0.475 4.475 0.765 ;
      RECT 4.29 0.765 4.45 1.93 ;
      RECT 5.005 2.575 5.215 2.865 ;
      RECT 5.03 1.67 5.19 2.575 ;
      RECT 5.375 2.995 5.585 3.285 ;
      RECT 5.4 0.84 5.56 2.995 ;
      RECT 5.745 2.575 5.955 2.865 ;
      RECT 5.77 2.07 5.93 2.575 ;
      RECT 6.76 2.995 6.97 3.285 ;
      RECT 6.785 2.07 6.945 2.995 ;
      RECT 7.405 2.575 7.615 2.865 ;
      RECT 7.43 2.46 7.59 2.575 ;
      RECT 7.43 2.865 7.59 3.08 ;
      RECT 7.775 0.475 7.985 0.765 ;
      RECT 7.8 0.765 7.96 1.14 ;
      RECT 8.145 1.735 8.355 2.025 ;
      RECT 8.17 1.27 8.33 1.735 ;
      RECT 8.885 1.315 9.095 1.605 ;
      RECT 8.91 1.27 9.07 1.315 ;
      RECT 8.91 1.605 9.07 1.89 ;
      RECT 9.625 2.155 9.835 2.445 ;
      RECT 9.65 1.27 9.81 2.155 ;
      RECT 9.995 2.995 10.205 3.285 ;
      RECT 10.02 0.88 10.18 2.995 ;
      RECT 10.365 2.575 10.575 2.865 ;
      RECT 10.39 1.27 10.55 2.575 ;
      RECT 10.735 0.895 10.945 1.185 ;
      RECT 10.76 0.88 10.92 0.895 ;
      RECT 10.76 1.185 10.92 1.5 ;
      RECT 11.105 2.155 11.315 2.445 ;
      RECT 11.13 1.27 11.29 2.155 ;
      RECT 11.475 0.475 11.685 0.765 ;
      RECT 11.5 0.765 11.66 1.14 ;
      RECT 11.845 1.315 12.055 1.605 ;
      RECT 11.87 1.27 12.03 1.315 ;
      RECT 11.87 1.605 12.03 1.89 ;
      RECT 12.215 0.895 12.425 1.185 ;
      RECT 12.24 0.88 12.4 0.895 ;
      RECT 12.24 1.185 12.4 1.5 ;
      RECT 12.585 1.735 12.795 2.025 ;
      RECT 12.61 1.27 12.77 1.735 ;
      RECT 12.955 0.475 13.165 0.765 ;
      RECT 12.955 2.995 13.165 3.285 ;
      RECT 12.98 0.765 13.14 1.14 ;
      RECT 12.98 2.46 13.14 2.995 ;
      RECT 13.325 0.895 13.535 1.185 ;
      RECT 13.35 1.185 13.51 1.93 ;
      RECT 14.065 2.995 14.275 3.285 ;
      RECT 14.09 1.67 14.25 2.995 ;
      RECT 14.435 2.155 14.645 2.445 ;
      RECT 14.46 0.84 14.62 2.155 ;
      RECT 14.46 2.445 14.62 2.855 ;
      RECT 14.805 2.995 15.015 3.285 ;
      RECT 14.83 2.07 14.99 2.995 ;
      RECT 16.28 2.155 16.49 2.445 ;
      RECT 16.305 2.07 16.465 2.155 ;
      RECT 16.305 2.445 16.465 2.69 ;
      RECT 17.385 2.995 17.595 3.285 ;
      RECT 17.41 2.46 17.57 2.995 ;
    LAYER Metal2 ;
      RECT 0.155 0.52 3.405 0.72 ;
      RECT 0.895 0.94 4.145 1.14 ;
      RECT 7.735 0.52 13.205 0.72 ;
      RECT 9.955 3.04 17.635 3.24 ;
      RECT 10.695 0.94 12.465 1.14 ;
  END
END relay_fa_dom

END LIBRARY
