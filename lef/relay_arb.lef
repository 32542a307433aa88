# relay_arb: abstract written by relay slice relay_arb from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_arb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_arb 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.275 1.305 1.485 ;
    END
  END R
  PIN GX
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    ANTENNADIFFAREA 0.1230 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 3.03 1.34 3.055 ;
        RECT 1.18 3.055 3.625 3.265 ;
        RECT 1.18 3.265 1.34 3.29 ;
        RECT 1.995 2.46 2.155 3.055 ;
    END
  END GX
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    ANTENNADIFFAREA 0.5740 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.695 2.975 1.905 ;
        RECT 0.185 1.905 0.345 2.77 ;
        RECT 1.485 0.73 1.645 1.695 ;
        RECT 1.485 1.905 1.645 2.77 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4346 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 1.275 4.615 1.485 ;
        RECT 4.455 0.82 4.615 1.275 ;
        RECT 4.455 1.485 4.615 2.89 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.835 2.51 0.995 3.56 ;
        RECT 3.805 2.63 3.965 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.185 0.22 0.345 0.99 ;
        RECT 1.995 0.22 2.155 1.14 ;
        RECT 3.805 0.22 3.965 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.645 0.88 2.955 1.51 ;
      RECT 2.645 2.09 2.955 2.72 ;
      RECT 3.155 0.88 3.315 1.72 ;
      RECT 3.155 1.72 4.27 1.88 ;
      RECT 3.155 1.88 3.315 2.795 ;
      RECT 4.11 1.67 4.27 1.72 ;
      RECT 4.11 1.88 4.27 1.93 ;
  END
END relay_arb

END LIBRARY
