# relay_fa_tg: abstract written by relay slice relay_fa_tg from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_fa_tg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_fa_tg 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal2 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.525 2.62 3.185 2.82 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal2 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.415 1.78 2.815 1.98 ;
    END
  END B
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal2 ;
    ANTENNADIFFAREA 0.7553 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.675 1.78 11.185 1.98 ;
    END
  END CI_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 6.675 3.04 8.445 3.24 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.415 2.2 13.185 2.4 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 0.22 2.46 0.38 3.56 ;
        RECT 3.48 2.46 3.64 3.56 ;
        RECT 7.48 2.595 7.64 3.56 ;
        RECT 8.74 2.46 8.9 3.56 ;
        RECT 12.22 2.595 12.38 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0.22 0.22 0.38 1.14 ;
        RECT 3.48 0.22 3.64 1.14 ;
        RECT 7.48 0.22 7.64 1.1 ;
        RECT 8.74 0.22 8.9 1.14 ;
        RECT 12.22 0.22 12.38 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.565 2.575 0.775 2.865 ;
      RECT 0.59 1.67 0.75 2.575 ;
      RECT 0.935 0.475 1.145 0.765 ;
      RECT 0.96 0.765 1.12 2.72 ;
      RECT 1.455 1.735 1.665 2.025 ;
      RECT 1.48 0.88 1.64 1.735 ;
      RECT 1.48 2.025 1.64 2.72 ;
      RECT 1.825 0.475 2.035 0.765 ;
      RECT 1.825 2.575 2.035 2.865 ;
      RECT 1.85 0.765 2.01 1.53 ;
      RECT 1.85 2.07 2.01 2.575 ;
      RECT 2.195 0.895 2.405 1.185 ;
      RECT 2.22 0.88 2.38 0.895 ;
      RECT 2.22 1.185 2.38 2.72 ;
      RECT 2.565 1.735 2.775 2.025 ;
      RECT 2.59 1.67 2.75 1.735 ;
      RECT 2.59 2.025 2.75 2.29 ;
      RECT 2.935 0.475 3.145 0.765 ;
      RECT 2.935 2.575 3.145 2.865 ;
      RECT 2.96 0.765 3.12 1.14 ;
      RECT 2.96 2.46 3.12 2.575 ;
      RECT 2.96 2.865 3.12 3.08 ;
      RECT 3.825 0.895 4.035 1.185 ;
      RECT 3.85 1.185 4.01 1.93 ;
      RECT 4.195 2.575 4.405 2.865 ;
      RECT 4.22 0.88 4.38 2.575 ;
      RECT 4.22 2.865 4.38 3.08 ;
      RECT 4.715 1.735 4.925 2.025 ;
      RECT 4.74 0.765 4.9 1.735 ;
      RECT 4.74 2.025 4.9 2.835 ;
      RECT 5.085 0.895 5.295 1.185 ;
      RECT 5.085 2.575 5.295 2.865 ;
      RECT 5.11 1.185 5.27 1.53 ;
      RECT 5.11 2.07 5.27 2.575 ;
      RECT 5.455 1.315 5.665 1.605 ;
      RECT 5.48 0.765 5.64 1.315 ;
      RECT 5.48 1.605 5.64 2.835 ;
      RECT 5.825 2.575 6.035 2.865 ;
      RECT 5.85 1.27 6.01 2.575 ;
      RECT 6.195 0.475 6.405 0.765 ;
      RECT 6.22 0.765 6.38 2.72 ;
      RECT 6.715 2.995 6.925 3.285 ;
      RECT 6.74 0.84 6.9 2.995 ;
      RECT 7.085 1.315 7.295 1.605 ;
      RECT 7.11 1.31 7.27 1.315 ;
      RECT 7.11 1.605 7.27 1.93 ;
      RECT 8.195 2.995 8.405 3.285 ;
      RECT 8.22 2.595 8.38 2.995 ;
      RECT 9.085 1.735 9.295 2.025 ;
      RECT 9.11 1.67 9.27 1.735 ;
      RECT 9.11 2.025 9.27 2.29 ;
      RECT 9.48 0.88 9.64 2.72 ;
      RECT 9.825 0.895 10.035 1.185 ;
      RECT 9.825 2.575 10.035 2.865 ;
      RECT 9.85 1.185 10.01 1.53 ;
      RECT 9.85 2.07 10.01 2.575 ;
      RECT 10.195 1.315 10.405 1.605 ;
      RECT 10.22 0.88 10.38 1.315 ;
      RECT 10.22 1.605 10.38 2.72 ;
      RECT 10.565 2.575 10.775 2.865 ;
      RECT 10.59 1.27 10.75 2.575 ;
      RECT 10.935 1.735 11.145 2.025 ;
      RECT 10.96 0.88 11.12 1.735 ;
      RECT 10.96 2.025 11.12 2.72 ;
      RECT 11.455 2.155 11.665 2.445 ;
      RECT 11.48 0.84 11.64 2.155 ;
      RECT 11.48 2.445 11.64 2.855 ;
      RECT 11.825 1.315 12.035 1.605 ;
      RECT 11.85 1.31 12.01 1.315 ;
      RECT 11.85 1.605 12.01 1.93 ;
      RECT 12.935 2.155 13.145 2.445 ;
      RECT 12.96 2.445 13.12 2.855 ;
    LAYER Metal2 ;
      RECT 0.895 0.52 6.445 0.72 ;
      RECT 2.155 0.94 10.075 1.14 ;
      RECT 4.155 2.62 10.815 2.82 ;
      RECT 5.415 1.36 7.335 1.56 ;
      RECT 10.155 1.36 12.075 1.56 ;
  END
END relay_fa_tg

END LIBRARY
