# relay_chain16_dom: abstract written by relay tile --bits 16 --mix dom (relay/tile/chains.py, drawn with klayout.db) from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_chain16_dom
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN relay_chain16_dom 0 0 ;
  SIZE 410.4 BY 3.78 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 34.74 1.29 35.9 2.45 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 84.66 1.29 85.82 2.45 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 134.58 1.29 135.74 2.45 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 184.5 1.29 185.66 2.45 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 209.46 1.29 210.62 2.45 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 234.42 1.29 235.58 2.45 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 259.38 1.29 260.54 2.45 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 284.34 1.29 285.5 2.45 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 309.3 1.29 310.46 2.45 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 334.26 1.29 335.42 2.45 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 359.22 1.29 360.38 2.45 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 384.18 1.29 385.34 2.45 ;
    END
  END A15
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 32.54 0.45 33.7 1.61 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 82.46 0.45 83.62 1.61 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 132.38 0.45 133.54 1.61 ;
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
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 182.3 0.45 183.46 1.61 ;
    END
  END B7
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 207.26 0.45 208.42 1.61 ;
    END
  END B8
  PIN B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 232.22 0.45 233.38 1.61 ;
    END
  END B9
  PIN B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 257.18 0.45 258.34 1.61 ;
    END
  END B10
  PIN B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 282.14 0.45 283.3 1.61 ;
    END
  END B11
  PIN B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 307.1 0.45 308.26 1.61 ;
    END
  END B12
  PIN B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 332.06 0.45 333.22 1.61 ;
    END
  END B13
  PIN B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 357.02 0.45 358.18 1.61 ;
    END
  END B14
  PIN B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 381.98 0.45 383.14 1.61 ;
    END
  END B15
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.1008 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 13.78 0.12 14.94 1.28 ;
    END
  END CLK
  PIN CLKS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.2480 LAYER Metal4 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 41.54 0.45 42.7 1.61 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 91.46 0.45 92.62 1.61 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 141.38 0.45 142.54 1.61 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 191.3 0.45 192.46 1.61 ;
    END
  END S7
  PIN S8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 216.26 0.45 217.42 1.61 ;
    END
  END S8
  PIN S9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 241.22 0.45 242.38 1.61 ;
    END
  END S9
  PIN S10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 266.18 0.45 267.34 1.61 ;
    END
  END S10
  PIN S11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 291.14 0.45 292.3 1.61 ;
    END
  END S11
  PIN S12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 316.1 0.45 317.26 1.61 ;
    END
  END S12
  PIN S13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 341.06 0.45 342.22 1.61 ;
    END
  END S13
  PIN S14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 366.02 0.45 367.18 1.61 ;
    END
  END S14
  PIN S15
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6600 LAYER Metal4 ;
    ANTENNADIFFAREA 0.5206 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 390.98 0.45 392.14 1.61 ;
    END
  END S15
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2700 LAYER Metal4 ;
    ANTENNADIFFAREA 1.3072 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 393.28 2.5 394.44 3.66 ;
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
        RECT 398.18 1.29 399.34 2.45 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 410.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 410.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.155 0.22 408.84 3.56 ;
    LAYER Metal2 ;
      RECT 1.115 0.11 408.535 3.405 ;
    LAYER Metal3 ;
      RECT 3.365 0.52 401.135 3.24 ;
  END
END relay_chain16_dom

END LIBRARY
