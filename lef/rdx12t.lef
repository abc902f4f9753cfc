# written by rdx12t.lef from the cells' GDS; change the generators, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rdx12t_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_inv_1 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.53 0.385 3.09 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 0.69 0.825 4.35 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 4.58 0.7 4.82 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.2 0.22 0.7 0.385 ;
    END
  END VSS
END rdx12t_inv_1

MACRO rdx12t_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_tiehi 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.415 0.825 2.625 ;
        RECT 0.6 2.625 0.825 4.35 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 4.58 0.7 4.82 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.2 0.22 0.7 0.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.6 0.69 0.825 1.575 ;
      RECT 0.14 1.575 0.825 1.785 ;
  END
END rdx12t_tiehi

MACRO rdx12t_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_tielo 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2516 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 0.69 0.825 1.995 ;
        RECT 0.095 1.995 0.825 2.205 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 4.58 0.7 4.82 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.2 0.22 0.7 0.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.14 2.835 0.825 3.045 ;
      RECT 0.6 3.045 0.825 4.35 ;
  END
END rdx12t_tielo

MACRO rdx12t_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_tap 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 4.4 0.97 4.82 ;
        RECT 0 4.82 1.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.47 0.22 0.97 0.465 ;
    END
  END VSS
END rdx12t_tap

MACRO rdx12t_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END rdx12t_fill_1

END LIBRARY
