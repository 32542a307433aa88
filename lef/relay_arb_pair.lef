# relay_arb_pair: abstract written by relay tile --arbiter (relay/tile/pair.py, drawn with klayout.db) from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_arb_pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN relay_arb_pair 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 1.275 2.265 1.485 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 6.075 5.66 6.285 ;
    END
  END R2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4346 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 1.275 5.575 1.485 ;
        RECT 5.415 0.82 5.575 1.275 ;
        RECT 5.415 1.485 5.575 2.89 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4346 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 4.67 1.305 6.075 ;
        RECT 1.145 6.075 2.265 6.285 ;
        RECT 1.145 6.285 1.305 6.74 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 1.795 2.51 1.955 3.56 ;
        RECT 1.795 4 1.955 4.93 ;
        RECT 4.765 2.63 4.925 3.56 ;
        RECT 4.765 4 4.925 5.05 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0 7.34 6.72 7.78 ;
        RECT 1.145 0.22 1.305 0.99 ;
        RECT 1.795 6.48 1.955 7.34 ;
        RECT 2.955 0.22 3.115 1.14 ;
        RECT 3.605 6.42 3.765 7.34 ;
        RECT 4.765 0.22 4.925 1.08 ;
        RECT 5.415 6.57 5.575 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.145 1.695 3.935 1.905 ;
      RECT 1.145 1.905 1.305 2.77 ;
      RECT 1.49 5.63 1.65 5.68 ;
      RECT 1.49 5.68 2.605 5.84 ;
      RECT 1.49 5.84 1.65 5.89 ;
      RECT 2.135 4.295 4.58 4.505 ;
      RECT 2.14 3.03 2.3 3.055 ;
      RECT 2.14 3.055 4.585 3.265 ;
      RECT 2.14 3.265 2.3 3.29 ;
      RECT 2.445 0.73 2.605 1.695 ;
      RECT 2.445 1.905 2.605 2.77 ;
      RECT 2.445 4.765 2.605 5.68 ;
      RECT 2.445 5.84 2.605 6.68 ;
      RECT 2.785 5.655 5.575 5.865 ;
      RECT 2.805 4.84 3.115 5.47 ;
      RECT 2.805 6.05 3.115 6.68 ;
      RECT 2.955 2.46 3.115 3.055 ;
      RECT 3.605 0.88 3.915 1.51 ;
      RECT 3.605 2.09 3.915 2.72 ;
      RECT 3.605 4.505 3.765 5.1 ;
      RECT 4.115 0.88 4.275 1.72 ;
      RECT 4.115 1.72 5.23 1.88 ;
      RECT 4.115 1.88 4.275 2.795 ;
      RECT 4.115 4.79 4.275 5.655 ;
      RECT 4.115 5.865 4.275 6.83 ;
      RECT 4.42 4.27 4.58 4.295 ;
      RECT 4.42 4.505 4.58 4.53 ;
      RECT 5.07 1.67 5.23 1.72 ;
      RECT 5.07 1.88 5.23 1.93 ;
      RECT 5.415 4.79 5.575 5.655 ;
    LAYER Metal2 ;
      RECT 2.84 1.655 3.04 4.545 ;
      RECT 3.68 3.015 3.88 5.905 ;
  END
END relay_arb_pair

END LIBRARY
