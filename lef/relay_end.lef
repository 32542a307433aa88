# relay_end: abstract written by relay slice relay_end from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_end
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_end 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1417 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.525 1.78 8.215 1.98 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.935 2.155 1.145 2.445 ;
        RECT 0.96 2.445 1.12 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.22 0.22 0.38 1.045 ;
        RECT 0.935 1.315 1.145 1.605 ;
        RECT 0.96 0.22 1.12 1.315 ;
        RECT 3.18 0.22 3.34 1.14 ;
        RECT 3.92 0.22 4.08 1.14 ;
        RECT 7.62 0.22 7.78 1.14 ;
        RECT 8.36 0.22 8.52 1.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.565 1.735 0.775 2.025 ;
      RECT 0.59 1.27 0.75 1.735 ;
      RECT 3.525 1.735 3.735 2.025 ;
      RECT 3.55 1.27 3.71 1.735 ;
      RECT 7.965 1.735 8.175 2.025 ;
      RECT 7.99 1.27 8.15 1.735 ;
    LAYER Metal2 ;
      RECT 0.525 1.36 7.475 1.56 ;
      RECT 0.525 2.2 6.735 2.4 ;
  END
END relay_end

END LIBRARY
