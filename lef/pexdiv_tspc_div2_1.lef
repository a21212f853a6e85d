VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pexdiv_tspc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pexdiv_tspc_div2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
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
        RECT 3.96 0.73 4.12 3.02 ;
        RECT 3.675 1.6 3.96 1.9 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 2.08 1.46 3.56 ;
        RECT 3.45 2.08 3.61 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.3 0.22 1.46 1.42 ;
        RECT 3.45 0.22 3.61 1.42 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 0.73 0.95 1.6 ;
      RECT 2.12 0.73 2.28 0.94 ;
      RECT 2.28 0.78 3.2 0.94 ;
      RECT 2.12 0.94 2.28 3.02 ;
      RECT 3.04 0.94 3.2 1.6 ;
      RECT 2.63 1.16 2.79 2.08 ;
      RECT 0.48 1.6 1.68 1.76 ;
      RECT 3.04 1.6 3.49 1.76 ;
      RECT 0.48 1.76 0.64 3.02 ;
      RECT 2.49 2.08 2.79 2.29 ;
      RECT 2.79 2.13 3.15 2.29 ;
      RECT 2.49 2.29 2.65 2.34 ;
      RECT 2.94 2.29 3.1 3.02 ;
  END
END pexdiv_tspc_div2_1

END LIBRARY
