# relay_fa_dom: abstract written by relay slice relay_fa_dom from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_fa_dom
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_fa_dom 0 0 ;
  SIZE 19.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 5.365 2.2 12.315 2.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 3.885 1.36 13.055 1.56 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1417 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 6.105 1.78 13.795 1.98 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1313 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 7.35 0.52 8.11 0.72 ;
    END
  END CLK
  PIN CLKS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.09 0.94 8.85 1.14 ;
    END
  END CLKS
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2700 LAYER Metal2 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.91 3.04 2.695 3.24 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal2 ;
    ANTENNADIFFAREA 0.5743 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.155 2.62 11.575 2.82 ;
    END
  END CO_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal2 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 14.985 2.2 17.42 2.4 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 19.2 4 ;
        RECT 1.73 2.595 1.89 3.56 ;
        RECT 3.21 2.595 3.37 3.56 ;
        RECT 8.02 2.495 8.18 3.56 ;
        RECT 14.31 2.595 14.47 3.56 ;
        RECT 15.79 2.595 15.95 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
        RECT 1.73 0.22 1.89 1.1 ;
        RECT 8.02 0.22 8.18 0.97 ;
        RECT 15.79 0.22 15.95 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 2.575 0.405 2.865 ;
      RECT 0.22 2.46 0.38 2.575 ;
      RECT 0.22 2.865 0.38 3.08 ;
      RECT 0.95 2.995 1.16 3.285 ;
      RECT 0.975 2.07 1.135 2.995 ;
      RECT 2.075 2.575 2.285 2.865 ;
      RECT 2.1 1.67 2.26 2.575 ;
      RECT 2.445 2.995 2.655 3.285 ;
      RECT 2.47 0.84 2.63 2.995 ;
      RECT 2.815 2.575 3.025 2.865 ;
      RECT 2.84 2.07 3 2.575 ;
      RECT 3.555 0.475 3.765 0.765 ;
      RECT 3.58 0.425 3.74 0.475 ;
      RECT 3.58 0.765 3.74 1.045 ;
      RECT 3.925 1.315 4.135 1.605 ;
      RECT 3.95 1.27 4.11 1.315 ;
      RECT 3.95 1.605 4.11 1.89 ;
      RECT 4.295 0.895 4.505 1.185 ;
      RECT 4.32 0.785 4.48 0.895 ;
      RECT 4.32 1.185 4.48 1.405 ;
      RECT 4.665 1.315 4.875 1.605 ;
      RECT 4.69 1.27 4.85 1.315 ;
      RECT 4.69 1.605 4.85 1.89 ;
      RECT 5.405 2.155 5.615 2.445 ;
      RECT 5.43 1.27 5.59 2.155 ;
      RECT 5.775 2.575 5.985 2.865 ;
      RECT 5.8 0.785 5.96 2.575 ;
      RECT 6.145 1.735 6.355 2.025 ;
      RECT 6.17 1.27 6.33 1.735 ;
      RECT 6.515 0.475 6.725 0.765 ;
      RECT 6.54 0.425 6.7 0.475 ;
      RECT 6.54 0.765 6.7 1.045 ;
      RECT 6.885 2.155 7.095 2.445 ;
      RECT 6.91 1.27 7.07 2.155 ;
      RECT 7.255 0.895 7.465 1.185 ;
      RECT 7.255 2.575 7.465 2.865 ;
      RECT 7.28 0.71 7.44 0.895 ;
      RECT 7.28 1.185 7.44 1.33 ;
      RECT 7.28 2.495 7.44 2.575 ;
      RECT 7.28 2.865 7.44 3.115 ;
      RECT 7.625 0.475 7.835 0.765 ;
      RECT 7.65 0.765 7.81 1.93 ;
      RECT 8.365 0.895 8.575 1.185 ;
      RECT 8.39 1.185 8.55 1.93 ;
      RECT 8.735 0.475 8.945 0.765 ;
      RECT 8.735 2.995 8.945 3.285 ;
      RECT 8.76 0.765 8.92 1.14 ;
      RECT 8.76 2.46 8.92 2.995 ;
      RECT 9.105 1.735 9.315 2.025 ;
      RECT 9.13 1.27 9.29 1.735 ;
      RECT 9.475 0.895 9.685 1.185 ;
      RECT 9.5 0.88 9.66 0.895 ;
      RECT 9.5 1.185 9.66 1.5 ;
      RECT 9.845 1.315 10.055 1.605 ;
      RECT 9.87 1.27 10.03 1.315 ;
      RECT 9.87 1.605 10.03 1.89 ;
      RECT 10.215 0.475 10.425 0.765 ;
      RECT 10.24 0.765 10.4 1.14 ;
      RECT 10.585 2.155 10.795 2.445 ;
      RECT 10.61 1.27 10.77 2.155 ;
      RECT 10.955 0.895 11.165 1.185 ;
      RECT 10.98 0.88 11.14 0.895 ;
      RECT 10.98 1.185 11.14 1.5 ;
      RECT 11.325 2.575 11.535 2.865 ;
      RECT 11.35 1.27 11.51 2.575 ;
      RECT 11.695 2.995 11.905 3.285 ;
      RECT 11.72 0.88 11.88 2.995 ;
      RECT 12.065 2.155 12.275 2.445 ;
      RECT 12.09 1.27 12.25 2.155 ;
      RECT 12.805 1.315 13.015 1.605 ;
      RECT 12.83 1.27 12.99 1.315 ;
      RECT 12.83 1.605 12.99 1.89 ;
      RECT 13.545 1.735 13.755 2.025 ;
      RECT 13.57 1.27 13.73 1.735 ;
      RECT 13.915 0.475 14.125 0.765 ;
      RECT 13.94 0.765 14.1 1.14 ;
      RECT 14.655 2.995 14.865 3.285 ;
      RECT 14.68 2.07 14.84 2.995 ;
      RECT 15.025 2.155 15.235 2.445 ;
      RECT 15.05 0.84 15.21 2.155 ;
      RECT 15.05 2.445 15.21 2.855 ;
      RECT 15.395 2.995 15.605 3.285 ;
      RECT 15.42 1.67 15.58 2.995 ;
      RECT 17.17 2.155 17.38 2.445 ;
      RECT 17.195 2.07 17.355 2.155 ;
      RECT 17.195 2.445 17.355 2.69 ;
      RECT 18.575 2.995 18.785 3.285 ;
      RECT 18.6 2.46 18.76 2.995 ;
    LAYER Metal2 ;
      RECT 3.515 0.52 6.765 0.72 ;
      RECT 4.255 0.94 7.505 1.14 ;
      RECT 8.695 0.52 14.165 0.72 ;
      RECT 8.695 3.04 18.825 3.24 ;
      RECT 9.435 0.94 11.205 1.14 ;
  END
END relay_fa_dom

END LIBRARY
