# relay_pad_walled: test abstract of an array cell whose pad P is walled in on Metal4 and roofed on Metal5, beside a free pad Q
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relay_pad_walled
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN relay_pad_walled 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.8 1.31 1.96 2.47 ;
    END
  END P
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.2 1.31 4.36 2.47 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal4 ;
      RECT 0 0 0.56 3.78 ;
      RECT 0.56 0 2.2 1.07 ;
      RECT 0.56 2.71 2.2 3.78 ;
      RECT 2.2 0 2.44 3.78 ;
    LAYER Metal5 ;
      RECT 0 0 2.44 3.78 ;
  END
END relay_pad_walled

END LIBRARY
