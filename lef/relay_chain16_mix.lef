# relay_chain16_mix: abstract written by relay tile --bits 16 --mix dom,tg (relay/tile/chains.py, drawn with klayout.db) from the layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_chain16_mix
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN relay_chain16_mix 0 0 ;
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
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 228.06 2.5 229.22 3.66 ;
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
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 277.98 2.5 279.14 3.66 ;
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
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 327.9 2.5 329.06 3.66 ;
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
      ANTENNAGATEAREA 0.1170 LAYER Metal4 ;
    ANTENNADIFFAREA 0.1365 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 377.82 2.5 378.98 3.66 ;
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
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 226.62 0.45 227.78 1.61 ;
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
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 276.54 0.45 277.7 1.61 ;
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
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 326.46 0.45 327.62 1.61 ;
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
      ANTENNAGATEAREA 0.0780 LAYER Metal4 ;
    ANTENNADIFFAREA 0.2730 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 376.38 0.45 377.54 1.61 ;
    END
  END B15
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0504 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 13.78 0.12 14.94 1.28 ;
    END
  END CLK
  PIN CLKS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6240 LAYER Metal4 ;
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
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 237.62 0.45 238.78 1.61 ;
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
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 287.54 0.45 288.7 1.61 ;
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
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 337.46 0.45 338.62 1.61 ;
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
    ANTENNADIFFAREA 0.6916 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 387.38 0.45 388.54 1.61 ;
    END
  END S15
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4782 LAYER Metal4 ;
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
      RECT 7.785 0.52 401.135 3.24 ;
  END
END relay_chain16_mix

END LIBRARY
