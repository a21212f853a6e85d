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
END pexdiv_tspc_div2_1

END LIBRARY
