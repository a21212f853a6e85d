VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pexdiv_tspc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pexdiv_tspc_div2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 0.8 0.61 1.2 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.23 0.73 4.39 1.6 ;
        RECT 3.85 1.6 4.43 1.9 ;
        RECT 4.23 1.9 4.39 3.02 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 2.08 1.46 3.56 ;
        RECT 3.72 2.08 3.88 3.56 ;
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
        RECT 1.3 0.22 1.46 1.42 ;
        RECT 3.72 0.22 3.88 1.42 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 0.73 0.95 1.6 ;
      RECT 2.21 0.73 2.37 0.94 ;
      RECT 2.37 0.78 3.29 0.94 ;
      RECT 2.21 0.94 2.37 3.02 ;
      RECT 3.13 0.94 3.29 1.6 ;
      RECT 2.72 1.16 2.88 2.08 ;
      RECT 0.48 1.6 1.68 1.76 ;
      RECT 3.13 1.6 3.58 1.76 ;
      RECT 0.48 1.76 0.64 3.02 ;
      RECT 2.58 2.08 2.88 2.29 ;
      RECT 2.88 2.13 3.24 2.29 ;
      RECT 2.58 2.29 2.74 2.34 ;
      RECT 3.03 2.29 3.19 3.02 ;
  END
END pexdiv_tspc_div2_1

END LIBRARY
