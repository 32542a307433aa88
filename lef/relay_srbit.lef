# relay_srbit: abstract written by relay slice relay_srbit from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_srbit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_srbit 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.265 1.78 3.185 1.98 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.155 1.36 1.185 1.56 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4823 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 9.335 2.62 11.365 2.82 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4823 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.815 0.94 10.365 1.14 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 0.96 2.63 1.12 3.56 ;
        RECT 2.22 2.46 2.38 3.56 ;
        RECT 5.18 2.46 5.34 3.56 ;
        RECT 8.14 2.63 8.3 3.56 ;
        RECT 10.14 2.63 10.3 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0.96 0.22 1.12 1.08 ;
        RECT 2.22 0.22 2.38 1.14 ;
        RECT 5.18 0.22 5.34 1.14 ;
        RECT 8.14 0.22 8.3 1.08 ;
        RECT 10.14 0.22 10.3 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.895 0.405 1.185 ;
      RECT 0.22 0.82 0.38 0.895 ;
      RECT 0.22 1.185 0.38 2.89 ;
      RECT 0.565 1.315 0.775 1.605 ;
      RECT 0.59 1.31 0.75 1.315 ;
      RECT 0.59 1.605 0.75 1.93 ;
      RECT 1.305 0.895 1.515 1.185 ;
      RECT 1.33 1.185 1.49 1.93 ;
      RECT 1.675 2.575 1.885 2.865 ;
      RECT 1.7 0.82 1.86 2.575 ;
      RECT 1.7 2.865 1.86 2.89 ;
      RECT 2.565 1.735 2.775 2.025 ;
      RECT 2.59 1.67 2.75 1.735 ;
      RECT 2.59 2.025 2.75 2.29 ;
      RECT 2.96 0.88 3.12 2.72 ;
      RECT 3.305 0.895 3.515 1.185 ;
      RECT 3.305 2.575 3.515 2.865 ;
      RECT 3.33 1.185 3.49 1.53 ;
      RECT 3.33 2.07 3.49 2.575 ;
      RECT 3.675 2.155 3.885 2.445 ;
      RECT 3.7 0.88 3.86 2.155 ;
      RECT 3.7 2.445 3.86 2.72 ;
      RECT 4.045 2.575 4.255 2.865 ;
      RECT 4.07 1.27 4.23 2.575 ;
      RECT 4.785 1.315 4.995 1.605 ;
      RECT 4.81 1.31 4.97 1.315 ;
      RECT 4.81 1.605 4.97 1.93 ;
      RECT 5.525 2.155 5.735 2.445 ;
      RECT 5.55 1.67 5.71 2.155 ;
      RECT 5.895 1.315 6.105 1.605 ;
      RECT 5.92 0.88 6.08 1.315 ;
      RECT 5.92 1.605 6.08 2.72 ;
      RECT 6.265 2.575 6.475 2.865 ;
      RECT 6.29 1.27 6.45 2.575 ;
      RECT 6.635 1.315 6.845 1.605 ;
      RECT 6.66 0.88 6.82 1.315 ;
      RECT 6.66 1.605 6.82 2.72 ;
      RECT 7.005 0.895 7.215 1.185 ;
      RECT 7.005 2.575 7.215 2.865 ;
      RECT 7.03 1.185 7.19 1.53 ;
      RECT 7.03 2.07 7.19 2.575 ;
      RECT 7.745 2.155 7.955 2.445 ;
      RECT 7.77 1.67 7.93 2.155 ;
      RECT 8.485 1.315 8.695 1.605 ;
      RECT 8.51 1.31 8.67 1.315 ;
      RECT 8.51 1.605 8.67 1.93 ;
      RECT 8.855 2.155 9.065 2.445 ;
      RECT 8.88 0.82 9.04 2.155 ;
      RECT 8.88 2.445 9.04 2.89 ;
      RECT 9.375 0.895 9.585 1.185 ;
      RECT 9.4 0.82 9.56 0.895 ;
      RECT 9.4 1.185 9.56 2.89 ;
      RECT 9.745 1.315 9.955 1.605 ;
      RECT 9.77 1.31 9.93 1.315 ;
      RECT 9.77 1.605 9.93 1.93 ;
      RECT 10.485 2.155 10.695 2.445 ;
      RECT 10.51 1.67 10.67 2.155 ;
      RECT 10.855 2.575 11.065 2.865 ;
      RECT 10.88 0.82 11.04 2.575 ;
      RECT 10.88 2.865 11.04 2.89 ;
    LAYER Metal2 ;
      RECT 0.155 0.94 7.255 1.14 ;
      RECT 1.635 2.62 7.255 2.82 ;
      RECT 3.635 2.2 5.775 2.4 ;
      RECT 4.745 1.36 6.145 1.56 ;
      RECT 6.595 1.36 9.995 1.56 ;
      RECT 7.705 2.2 10.735 2.4 ;
  END
END relay_srbit

END LIBRARY
