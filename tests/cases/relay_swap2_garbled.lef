# relay_swap2: abstract written by relay slice relay_swap2 from the layout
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
        RECT 1.9 3.34 2.06 3.38 ;
        RECT 2.74 3.34 2.9 3.38 ;
    END
  END A
  PIN X   RECT 1 2 ;
