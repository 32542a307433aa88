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
      ANTENNAGATEAREA 0.1300 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 1.08 0.8 2.24 1.96 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 4.48 5.6 5.64 6.76 ;
    END
  END R2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4346 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 4.28 0.8 5.44 1.96 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4346 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 1.28 5.6 2.44 6.76 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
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
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.06 0.22 5.66 3.56 ;
      RECT 1.06 4 5.66 7.34 ;
    LAYER Metal2 ;
      RECT 1.285 1.28 5.435 6.28 ;
    LAYER Metal3 ;
      RECT 1.285 1.28 5.435 6.28 ;
  END
END relay_arb_pair

END LIBRARY
