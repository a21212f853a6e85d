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
        RECT 1.815 1.465 2.025 1.895 ;
        RECT 2.025 1.6 2.13 1.76 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.6 1.16 3.76 2.05 ;
        RECT 3.6 2.05 3.695 2.34 ;
        RECT 3.695 2.05 3.985 2.37 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.78 2.79 0.94 3.56 ;
        RECT 3.09 2.79 3.25 3.56 ;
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
        RECT 1.25 0.22 1.41 0.99 ;
        RECT 3.09 0.22 3.25 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.225 0.73 0.385 0.99 ;
      RECT 2.07 0.73 2.23 0.99 ;
      RECT 2.58 0.73 2.74 0.99 ;
      RECT 0.385 0.78 0.535 0.99 ;
      RECT 2.23 0.78 2.345 0.99 ;
      RECT 2.74 0.78 2.89 0.99 ;
      RECT 0.375 0.99 0.535 1.37 ;
      RECT 2.185 0.99 2.345 1.37 ;
      RECT 2.73 0.99 2.89 1.37 ;
      RECT 0.535 1.21 1.36 1.37 ;
      RECT 1.36 1.21 1.52 1.6 ;
      RECT 2.345 1.21 2.48 2.29 ;
      RECT 2.89 1.21 3.4 1.37 ;
      RECT 0.375 1.37 0.535 1.6 ;
      RECT 2.32 1.37 2.345 2.29 ;
      RECT 3.24 1.37 3.4 2.13 ;
      RECT 0.225 1.6 0.535 1.76 ;
      RECT 0.87 1.6 1.13 1.76 ;
      RECT 1.35 1.6 1.61 1.76 ;
      RECT 2.48 1.6 3.045 1.76 ;
      RECT 0.225 1.76 0.385 2.13 ;
      RECT 0.92 1.76 1.08 2.13 ;
      RECT 1.675 2.08 1.835 2.13 ;
      RECT 0.18 2.13 0.385 2.29 ;
      RECT 0.92 2.13 1.235 2.29 ;
      RECT 1.675 2.13 1.835 2.34 ;
      RECT 1.835 2.13 2.32 2.29 ;
      RECT 2.73 2.13 2.89 2.485 ;
      RECT 2.89 2.13 3.4 2.29 ;
      RECT 0.18 2.29 0.34 3.05 ;
      RECT 1.075 2.29 1.235 2.485 ;
      RECT 1.075 2.485 1.335 2.645 ;
      RECT 2.545 2.485 2.89 2.645 ;
      RECT 1.175 2.645 1.335 2.84 ;
      RECT 2.545 2.645 2.705 2.84 ;
      RECT 2.185 2.79 2.345 2.84 ;
      RECT 1.175 2.84 2.705 3 ;
      RECT 2.185 3 2.345 3.05 ;
  END
END pexdiv_tspc_div2_1

END LIBRARY
