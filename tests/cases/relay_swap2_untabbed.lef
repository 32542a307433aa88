# relay_swap2 before its Via1 tabs: abstract written by relay slice relay_swap2 from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_swap2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN relay_swap2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 0.83 1.6 0.99 ;
        RECT 1.34 2.68 1.6 2.84 ;
        RECT 1.39 0.99 1.55 2.68 ;
        RECT 1.39 2.84 1.55 3.14 ;
        RECT 1.39 3.14 3.02 3.34 ;
    END
  END A
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 0.44 3.41 0.64 ;
        RECT 3.2 0.83 3.46 0.99 ;
        RECT 3.2 2.68 3.46 2.84 ;
        RECT 3.25 0.64 3.41 0.83 ;
        RECT 3.25 0.99 3.41 2.68 ;
    END
  END X
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 0.5 2.5 3.28 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.86 0.83 2.94 0.99 ;
        RECT 1.86 2.68 2.12 2.84 ;
        RECT 1.91 0.99 2.07 2.68 ;
        RECT 2.68 2.68 2.94 2.84 ;
        RECT 2.73 0.99 2.89 2.68 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.175 2.51 0.435 2.67 ;
        RECT 0.225 2.67 0.385 3.56 ;
        RECT 4.365 2.51 4.625 2.67 ;
        RECT 4.415 2.67 4.575 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.175 0.93 0.435 1.09 ;
        RECT 0.225 0.22 0.385 0.93 ;
        RECT 0.845 0.22 1.135 0.315 ;
        RECT 3.665 0.22 3.955 0.315 ;
        RECT 4.365 0.93 4.625 1.09 ;
        RECT 4.415 0.22 4.575 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.695 0.93 1.13 1.09 ;
      RECT 0.695 2.51 0.955 2.67 ;
      RECT 0.745 1.09 1.13 1.51 ;
      RECT 0.745 1.51 0.905 2.51 ;
      RECT 2.255 1.695 2.545 1.905 ;
      RECT 2.27 1.67 2.53 1.695 ;
      RECT 2.27 1.905 2.53 1.93 ;
      RECT 2.295 1.58 2.505 1.67 ;
      RECT 2.295 1.93 2.505 2.02 ;
      RECT 3.67 2.09 4.055 2.51 ;
      RECT 3.67 2.51 4.105 2.67 ;
      RECT 3.845 0.93 4.105 1.09 ;
      RECT 3.895 1.09 4.055 2.09 ;
    LAYER Metal2 ;
      RECT 0.845 0.11 1.66 0.31 ;
      RECT 1.46 0.31 1.66 3.28 ;
      RECT 3.14 0.11 3.955 0.31 ;
      RECT 3.14 0.31 3.34 3.28 ;
  END
END relay_swap2

END LIBRARY
