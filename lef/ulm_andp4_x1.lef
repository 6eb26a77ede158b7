# Written by ulpmemtest synth from cdl/ulm_andp4_x1.cdl and cells/ulm_andp4_x1.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_andp4_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulm_andp4_x1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.39 1.55 2.65 ;
        RECT 1.55 2.415 1.825 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.415 2.13 2.625 ;
        RECT 2.13 2.39 2.29 2.65 ;
        RECT 2.29 2.415 2.415 2.625 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.87 2.39 3.03 2.65 ;
        RECT 3.03 2.415 3.265 2.625 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 2.415 3.61 2.625 ;
        RECT 3.61 2.39 3.77 2.65 ;
        RECT 3.77 2.415 3.855 2.625 ;
    END
  END A3
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 2.39 0.81 3.255 ;
        RECT 0.65 3.255 5.09 3.465 ;
        RECT 5.09 2.39 5.25 3.465 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.68 0.64 7.84 4.48 ;
        RECT 7.84 0.735 8.065 0.945 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 8.16 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 8.16 0.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.3 0.44 0.9 ;
      RECT 0.28 4.28 0.44 4.74 ;
      RECT 1.02 0.64 1.18 2.835 ;
      RECT 1.02 2.835 4.35 3.045 ;
      RECT 1.02 3.675 3.98 3.885 ;
      RECT 1.02 3.885 1.18 4.54 ;
      RECT 1.735 4.265 1.945 4.555 ;
      RECT 1.76 4.08 1.92 4.265 ;
      RECT 1.76 4.555 1.92 4.56 ;
      RECT 2.5 3.885 2.66 4.54 ;
      RECT 3.215 4.265 3.425 4.555 ;
      RECT 3.24 4.08 3.4 4.265 ;
      RECT 3.24 4.555 3.4 4.56 ;
      RECT 3.98 0.3 4.14 0.9 ;
      RECT 3.98 3.675 4.14 4.54 ;
      RECT 4.35 2.39 4.51 3.045 ;
      RECT 4.72 0.64 4.88 2.205 ;
      RECT 4.88 1.995 6.57 2.205 ;
      RECT 5.46 2.205 5.62 4.54 ;
      RECT 6.135 2.835 7.31 3.045 ;
      RECT 6.175 0.625 6.385 0.915 ;
      RECT 6.2 0.48 6.36 0.625 ;
      RECT 6.2 0.915 6.36 0.96 ;
      RECT 6.2 3.045 6.36 4.54 ;
      RECT 6.57 1.995 6.73 2.65 ;
      RECT 6.94 0.3 7.1 0.9 ;
      RECT 6.94 4.22 7.1 4.74 ;
      RECT 7.31 2.39 7.47 3.045 ;
    LAYER Via1 ;
      RECT 1.745 2.845 1.935 3.035 ;
      RECT 1.745 4.315 1.935 4.505 ;
      RECT 3.225 2.845 3.415 3.035 ;
      RECT 3.225 4.315 3.415 4.505 ;
      RECT 6.185 0.675 6.375 0.865 ;
      RECT 6.185 2.845 6.375 3.035 ;
    LAYER Metal2 ;
      RECT 1.74 2.795 1.94 4.555 ;
      RECT 3.22 2.795 3.42 4.555 ;
      RECT 6.18 0.625 6.38 3.085 ;
  END
END ulm_andp4_x1
END LIBRARY
