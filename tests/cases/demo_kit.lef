# two made-up macros for the kit area reader; the register comes second, so the first SIZE is the wrong one
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO demo_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN demo_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END demo_inv_1

MACRO demo_dfrq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN demo_dfrq_1 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.2 0.7 2.1 ;
    END
  END CLK
END demo_dfrq_1

END LIBRARY
