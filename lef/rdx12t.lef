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

MACRO rdx12t_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_xor2_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.7722 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 1.55 1.185 1.575 ;
        RECT 1.875 1.55 2.035 1.81 ;
        RECT 1.025 1.575 1.875 1.785 ;
        RECT 1.025 1.785 1.185 1.81 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.7722 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.29 ;
        RECT 1.055 4.095 1.345 4.29 ;
        RECT 0.38 4.29 2.42 4.45 ;
        RECT 2.42 4.29 2.68 4.61 ;
        RECT 0.38 4.45 0.64 4.61 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.4 1.865 1.155 ;
        RECT 1.535 1.155 2.375 1.365 ;
        RECT 1.705 1.365 1.865 1.37 ;
        RECT 2.215 1.365 2.375 3.63 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 4.63 1.575 4.82 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.175 0.22 0.335 1.335 ;
        RECT 1.195 0.22 1.355 1.3 ;
        RECT 2.725 0.22 2.885 1.335 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.4 0.845 2.08 ;
      RECT 0.175 2.08 0.335 3.97 ;
      RECT 0.335 2.08 1.66 2.24 ;
      RECT 1.705 2.715 1.865 3.95 ;
      RECT 2.725 2.715 2.885 3.95 ;
      RECT 1.655 3.95 2.935 4.11 ;
  END
END rdx12t_xor2_1

MACRO rdx12t_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_fa_1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.995 7.225 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 2.415 6.79 2.625 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.88 2.835 6.355 3.045 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7161 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.42 0.385 0.92 ;
        RECT 0.135 0.92 0.345 3.745 ;
        RECT 0.345 1.995 0.865 2.205 ;
        RECT 0.125 3.745 0.385 4.585 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7161 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 0.42 8.035 0.92 ;
        RECT 7.815 0.92 8.025 3.745 ;
        RECT 7.295 2.835 7.815 3.045 ;
        RECT 7.775 3.745 8.035 4.585 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 3.76 0.94 4.82 ;
        RECT 2.645 3.76 2.905 4.82 ;
        RECT 3.8 3.76 4.06 4.82 ;
        RECT 4.82 3.76 5.08 4.82 ;
        RECT 7.22 3.76 7.48 4.82 ;
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.68 0.22 0.94 0.89 ;
        RECT 2.645 0.22 2.905 0.89 ;
        RECT 3.8 0.22 4.06 0.89 ;
        RECT 4.82 0.22 5.08 0.89 ;
        RECT 7.22 0.22 7.48 0.89 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.625 0.42 1.885 0.92 ;
      RECT 2.135 0.42 2.395 0.92 ;
      RECT 3.155 0.42 3.415 0.92 ;
      RECT 4.31 0.42 4.57 0.92 ;
      RECT 5.33 0.42 5.59 0.92 ;
      RECT 5.84 0.42 6.1 0.92 ;
      RECT 1.675 0.92 1.835 1.18 ;
      RECT 2.185 0.92 2.345 1.18 ;
      RECT 3.205 0.92 3.365 1.18 ;
      RECT 4.36 0.92 4.52 1.18 ;
      RECT 5.38 0.92 5.54 1.18 ;
      RECT 5.89 0.92 6.05 1.18 ;
      RECT 0.525 1.18 1.885 1.34 ;
      RECT 2.135 1.18 3.415 1.34 ;
      RECT 4.31 1.18 5.59 1.34 ;
      RECT 5.84 1.18 7.635 1.34 ;
      RECT 0.525 1.6 5.845 1.76 ;
      RECT 0.525 3.28 1.885 3.44 ;
      RECT 2.135 3.28 3.415 3.44 ;
      RECT 4.31 3.28 5.59 3.44 ;
      RECT 5.84 3.28 7.635 3.44 ;
      RECT 1.675 3.44 1.835 3.745 ;
      RECT 2.185 3.44 2.345 3.745 ;
      RECT 3.205 3.44 3.365 3.745 ;
      RECT 4.36 3.44 4.52 3.745 ;
      RECT 5.38 3.44 5.54 3.745 ;
      RECT 5.89 3.44 6.05 3.745 ;
      RECT 1.625 3.745 1.885 4.585 ;
      RECT 2.135 3.745 2.395 4.585 ;
      RECT 3.155 3.745 3.415 4.585 ;
      RECT 4.31 3.745 4.57 4.585 ;
      RECT 5.33 3.745 5.59 4.585 ;
      RECT 5.84 3.745 6.1 4.585 ;
  END
END rdx12t_fa_1

MACRO rdx12t_detff6_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rdx12t_detff6_1 0 0 ;
  SIZE 11.04 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rdx12t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.915 1.345 2.125 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.655 2.785 2.865 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9409 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.655 0.42 10.915 0.92 ;
        RECT 10.695 0.92 10.905 1.915 ;
        RECT 10.175 1.915 10.945 2.125 ;
        RECT 10.695 2.125 10.905 3.705 ;
        RECT 10.655 3.705 10.915 4.545 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 3.72 1.06 4.82 ;
        RECT 10 3.72 10.26 4.82 ;
        RECT 1.82 4.17 2.08 4.82 ;
        RECT 4.38 4.17 4.64 4.82 ;
        RECT 6.93 4.17 7.19 4.82 ;
        RECT 0 4.82 11.04 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.8 0.22 1.06 0.92 ;
        RECT 1.82 0.22 2.08 0.56 ;
        RECT 4.38 0.22 4.64 0.56 ;
        RECT 6.93 0.22 7.19 0.56 ;
        RECT 10 0.22 10.26 0.89 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.84 0.4 3.1 0.56 ;
      RECT 3.41 0.4 3.67 0.56 ;
      RECT 7.9 0.4 8.16 0.56 ;
      RECT 8.47 0.4 8.73 0.56 ;
      RECT 0.125 0.43 0.385 0.59 ;
      RECT 2.33 0.43 2.59 0.59 ;
      RECT 4.89 0.43 5.15 0.59 ;
      RECT 5.4 0.43 5.66 0.59 ;
      RECT 5.91 0.43 6.17 0.59 ;
      RECT 6.42 0.43 6.68 0.59 ;
      RECT 1.31 0.45 1.57 0.95 ;
      RECT 9.46 0.52 9.72 0.68 ;
      RECT 2.89 0.56 3.05 0.99 ;
      RECT 3.46 0.56 3.62 1.36 ;
      RECT 7.95 0.56 8.11 1.36 ;
      RECT 8.52 0.56 8.68 0.83 ;
      RECT 0.175 0.59 0.335 4.325 ;
      RECT 2.38 0.59 2.54 0.83 ;
      RECT 4.94 0.59 5.1 0.99 ;
      RECT 5.45 0.59 5.61 0.83 ;
      RECT 5.96 0.59 6.12 0.99 ;
      RECT 6.47 0.59 6.63 0.99 ;
      RECT 9.51 0.68 9.67 1.36 ;
      RECT 2.38 0.83 2.89 0.99 ;
      RECT 4.095 0.83 4.94 0.99 ;
      RECT 5.45 0.83 5.96 0.99 ;
      RECT 6.63 0.83 7.475 0.99 ;
      RECT 8.52 0.83 8.985 0.99 ;
      RECT 1.36 0.95 1.52 1.73 ;
      RECT 3.62 1.2 4.895 1.36 ;
      RECT 6.675 1.2 7.95 1.36 ;
      RECT 9.67 1.2 10.515 1.36 ;
      RECT 1.52 1.57 8.445 1.73 ;
      RECT 2.585 1.94 8.985 2.1 ;
      RECT 0.335 2.31 8.445 2.47 ;
      RECT 5.655 2.68 9.975 2.84 ;
      RECT 1.36 3.05 1.52 3.705 ;
      RECT 1.52 3.05 7.875 3.21 ;
      RECT 9.51 3.05 10.515 3.21 ;
      RECT 9.51 3.21 9.67 4.135 ;
      RECT 3.46 3.42 3.62 4.48 ;
      RECT 3.62 3.42 4.895 3.58 ;
      RECT 6.675 3.42 7.95 3.58 ;
      RECT 7.95 3.42 8.11 4.48 ;
      RECT 1.31 3.705 1.57 4.545 ;
      RECT 2.38 3.79 3.05 3.95 ;
      RECT 4.095 3.79 4.94 3.95 ;
      RECT 4.94 3.79 5.1 4.325 ;
      RECT 5.45 3.79 6.12 3.95 ;
      RECT 6.47 3.79 6.63 4.325 ;
      RECT 6.63 3.79 7.475 3.95 ;
      RECT 8.52 3.79 8.985 3.95 ;
      RECT 2.38 3.95 2.54 4.325 ;
      RECT 2.89 3.95 3.05 4.48 ;
      RECT 5.45 3.95 5.61 4.325 ;
      RECT 5.96 3.95 6.12 4.325 ;
      RECT 8.52 3.95 8.68 4.48 ;
      RECT 9.46 4.135 9.72 4.635 ;
      RECT 0.125 4.325 0.385 4.485 ;
      RECT 2.33 4.325 2.59 4.485 ;
      RECT 4.89 4.325 5.15 4.485 ;
      RECT 5.4 4.325 5.66 4.485 ;
      RECT 5.91 4.325 6.17 4.485 ;
      RECT 6.42 4.325 6.68 4.485 ;
      RECT 2.84 4.48 3.1 4.64 ;
      RECT 3.41 4.48 3.67 4.64 ;
      RECT 7.9 4.48 8.16 4.64 ;
      RECT 8.47 4.48 8.73 4.64 ;
  END
END rdx12t_detff6_1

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
