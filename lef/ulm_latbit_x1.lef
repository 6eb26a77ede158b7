# Written by ulpmemtest synth from cdl/ulm_latbit_x1.cdl and cells/ulm_latbit_x1.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_latbit_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulm_latbit_x1 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 0.64 1.92 2.205 ;
        RECT 1.92 1.995 3.465 2.205 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 2.39 0.81 2.415 ;
        RECT 0.65 2.415 2.13 2.625 ;
        RECT 0.65 2.625 0.81 2.65 ;
        RECT 2.13 2.39 2.29 2.65 ;
    END
  END WE
  PIN RE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.57 1.995 8.05 2.205 ;
        RECT 6.57 2.205 6.73 2.65 ;
        RECT 8.05 1.995 8.21 2.65 ;
    END
  END RE
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 3.675 6.625 3.885 ;
        RECT 6.2 3.885 6.36 4.54 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 9.12 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 9.12 0.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.3 0.44 0.9 ;
      RECT 0.28 4.28 0.44 4.74 ;
      RECT 0.955 2.835 2.87 3.045 ;
      RECT 0.995 0.625 1.205 0.915 ;
      RECT 1.02 0.48 1.18 0.625 ;
      RECT 1.02 0.915 1.18 0.96 ;
      RECT 1.02 3.045 1.18 4.54 ;
      RECT 1.76 3.255 6.94 3.465 ;
      RECT 1.76 3.465 1.92 4.54 ;
      RECT 2.435 1.575 4.35 1.785 ;
      RECT 2.475 4.265 2.685 4.555 ;
      RECT 2.5 0.64 2.66 1.575 ;
      RECT 2.5 4.08 2.66 4.265 ;
      RECT 2.5 4.555 2.66 4.56 ;
      RECT 2.87 2.39 3.03 3.045 ;
      RECT 3.215 4.265 3.425 4.555 ;
      RECT 3.24 0.64 3.4 1.155 ;
      RECT 3.24 1.155 5.46 1.365 ;
      RECT 3.24 4.08 3.4 4.265 ;
      RECT 3.24 4.555 3.4 4.56 ;
      RECT 3.915 2.835 7.31 3.045 ;
      RECT 3.955 0.625 4.165 0.915 ;
      RECT 3.955 4.265 4.165 4.555 ;
      RECT 3.98 0.48 4.14 0.625 ;
      RECT 3.98 0.915 4.14 0.96 ;
      RECT 3.98 4.08 4.14 4.265 ;
      RECT 3.98 4.555 4.14 4.56 ;
      RECT 4.35 1.575 4.51 2.65 ;
      RECT 4.72 0.3 4.88 0.9 ;
      RECT 4.72 4.13 4.88 4.74 ;
      RECT 5.09 2.39 5.25 2.835 ;
      RECT 5.46 0.64 5.62 1.365 ;
      RECT 5.83 1.575 8.42 1.785 ;
      RECT 5.83 1.785 5.99 2.65 ;
      RECT 6.175 0.625 6.385 0.915 ;
      RECT 6.2 0.48 6.36 0.625 ;
      RECT 6.2 0.915 6.36 0.96 ;
      RECT 6.94 3.255 7.1 4.54 ;
      RECT 7.31 2.39 7.47 3.045 ;
      RECT 7.68 0.3 7.84 0.9 ;
      RECT 7.68 4.28 7.84 4.74 ;
      RECT 8.42 0.64 8.58 4.54 ;
    LAYER Via1 ;
      RECT 1.005 0.675 1.195 0.865 ;
      RECT 1.005 2.845 1.195 3.035 ;
      RECT 2.485 1.585 2.675 1.775 ;
      RECT 2.485 4.315 2.675 4.505 ;
      RECT 3.225 2.005 3.415 2.195 ;
      RECT 3.225 4.315 3.415 4.505 ;
      RECT 3.965 0.675 4.155 0.865 ;
      RECT 3.965 2.845 4.155 3.035 ;
      RECT 3.965 4.315 4.155 4.505 ;
      RECT 6.185 0.675 6.375 0.865 ;
      RECT 6.185 3.685 6.375 3.875 ;
    LAYER Metal2 ;
      RECT 1 0.625 1.2 3.085 ;
      RECT 2.48 1.535 2.68 4.555 ;
      RECT 3.22 1.955 3.42 4.555 ;
      RECT 3.96 0.625 4.16 4.555 ;
      RECT 6.18 0.625 6.38 3.925 ;
  END
END ulm_latbit_x1
END LIBRARY
