# relay_chain8_mix: abstract written by relay tile --bits 8 --mix dom,tg (relay/tile/chains.py, drawn with klayout.db) from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_chain8_mix
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN relay_chain8_mix 0 0 ;
  SIZE 210.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1417 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 11.98 1.29 13.14 2.45 ;
    END
  END CI
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 9.78 1.29 10.94 2.45 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 28.38 2.5 29.54 3.66 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 59.7 1.29 60.86 2.45 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 78.3 2.5 79.46 3.66 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 109.62 1.29 110.78 2.45 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 128.22 2.5 129.38 3.66 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 159.54 1.29 160.7 2.45 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 178.14 2.5 179.3 3.66 ;
    END
  END A7
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 7.58 0.45 8.74 1.61 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 26.94 0.45 28.1 1.61 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 57.5 0.45 58.66 1.61 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 76.86 0.45 78.02 1.61 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 107.42 0.45 108.58 1.61 ;
    END
  END B4
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 126.78 0.45 127.94 1.61 ;
    END
  END B5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 157.34 0.45 158.5 1.61 ;
    END
  END B6
  PIN B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 176.7 0.45 177.86 1.61 ;
    END
  END B7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5252 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 13.78 0.12 14.94 1.28 ;
    END
  END CLK
  PIN CLKS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 18.58 0.12 19.74 1.28 ;
    END
  END CLKS
  PIN S0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 16.58 0.45 17.74 1.61 ;
    END
  END S0
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 37.94 0.45 39.1 1.61 ;
    END
  END S1
  PIN S2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 66.5 0.45 67.66 1.61 ;
    END
  END S2
  PIN S3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 87.86 0.45 89.02 1.61 ;
    END
  END S3
  PIN S4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 116.42 0.45 117.58 1.61 ;
    END
  END S4
  PIN S5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 137.78 0.45 138.94 1.61 ;
    END
  END S5
  PIN S6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 166.34 0.45 167.5 1.61 ;
    END
  END S6
  PIN S7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 187.7 0.45 188.86 1.61 ;
    END
  END S7
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4782 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 193.6 2.5 194.76 3.66 ;
    END
  END CO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1417 LAYER Metal4 ;
    ANTENNADIFFAREA 0.7866 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 198.5 1.29 199.66 2.45 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 210.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 210.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.155 0.22 209.16 3.56 ;
    LAYER Metal2 ;
      RECT 1.115 0.11 208.855 3.405 ;
    LAYER Metal3 ;
      RECT 7.785 0.52 201.455 3.24 ;
  END
END relay_chain8_mix

END LIBRARY
