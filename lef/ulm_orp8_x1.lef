# Written by ulpmemtest synth from cdl/ulm_orp8_x1.cdl and cells/ulm_orp8_x1.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_orp8_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulm_orp8_x1 0 0 ;
  SIZE 11.04 BY 5.04 ;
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
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.35 2.39 4.51 2.65 ;
        RECT 4.51 2.415 4.75 2.625 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 2.835 5.25 3.045 ;
        RECT 5.09 2.39 5.25 2.835 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.83 2.39 5.99 2.65 ;
        RECT 5.99 2.415 6.23 2.625 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.57 2.39 6.73 2.65 ;
        RECT 6.73 2.415 7.105 2.625 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 1.575 8.05 1.785 ;
        RECT 0.65 1.785 0.81 2.65 ;
        RECT 8.05 1.575 8.21 2.65 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.64 0.64 10.8 4.48 ;
        RECT 10.8 0.735 10.945 0.945 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 11.04 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 11.04 0.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.3 0.44 0.9 ;
      RECT 0.28 4.28 0.44 4.74 ;
      RECT 1.02 0.64 1.18 1.155 ;
      RECT 1.02 1.155 6.94 1.365 ;
      RECT 1.02 1.995 7.31 2.205 ;
      RECT 1.02 2.205 1.18 4.54 ;
      RECT 1.735 0.625 1.945 0.915 ;
      RECT 1.76 0.48 1.92 0.625 ;
      RECT 1.76 0.915 1.92 0.96 ;
      RECT 2.5 0.64 2.66 1.155 ;
      RECT 3.215 0.625 3.425 0.915 ;
      RECT 3.24 0.48 3.4 0.625 ;
      RECT 3.24 0.915 3.4 0.96 ;
      RECT 3.98 0.64 4.14 1.155 ;
      RECT 4.695 0.625 4.905 0.915 ;
      RECT 4.72 0.48 4.88 0.625 ;
      RECT 4.72 0.915 4.88 0.96 ;
      RECT 5.46 0.64 5.62 1.155 ;
      RECT 6.175 0.625 6.385 0.915 ;
      RECT 6.2 0.48 6.36 0.625 ;
      RECT 6.2 0.915 6.36 0.96 ;
      RECT 6.94 0.64 7.1 1.365 ;
      RECT 6.94 4.28 7.1 4.74 ;
      RECT 7.31 1.995 7.47 2.65 ;
      RECT 7.68 2.835 7.84 4.54 ;
      RECT 7.84 2.835 9.53 3.045 ;
      RECT 8.42 0.64 8.58 2.835 ;
      RECT 9.095 1.995 10.27 2.205 ;
      RECT 9.135 4.265 9.345 4.555 ;
      RECT 9.16 0.64 9.32 1.995 ;
      RECT 9.16 4.08 9.32 4.265 ;
      RECT 9.16 4.555 9.32 4.56 ;
      RECT 9.53 2.39 9.69 3.045 ;
      RECT 9.9 0.3 10.06 0.9 ;
      RECT 9.9 4.22 10.06 4.74 ;
      RECT 10.27 1.995 10.43 2.65 ;
    LAYER Via1 ;
      RECT 1.745 0.675 1.935 0.865 ;
      RECT 1.745 2.005 1.935 2.195 ;
      RECT 3.225 0.675 3.415 0.865 ;
      RECT 3.225 2.005 3.415 2.195 ;
      RECT 4.705 0.675 4.895 0.865 ;
      RECT 4.705 2.005 4.895 2.195 ;
      RECT 6.185 0.675 6.375 0.865 ;
      RECT 6.185 2.005 6.375 2.195 ;
      RECT 9.145 2.005 9.335 2.195 ;
      RECT 9.145 4.315 9.335 4.505 ;
    LAYER Metal2 ;
      RECT 1.74 0.625 1.94 2.245 ;
      RECT 3.22 0.625 3.42 2.245 ;
      RECT 4.7 0.625 4.9 2.245 ;
      RECT 6.18 0.625 6.38 2.245 ;
      RECT 9.14 1.955 9.34 4.555 ;
  END
END ulm_orp8_x1
END LIBRARY
