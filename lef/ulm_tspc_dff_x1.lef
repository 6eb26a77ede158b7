# Written by ulpmemtest synth from cdl/ulm_tspc_dff_x1.cdl and cells/ulm_tspc_dff_x1.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_tspc_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulm_tspc_dff_x1 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 1.575 1.345 1.785 ;
        RECT 0.65 1.785 0.81 2.65 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 1.995 3.61 2.205 ;
        RECT 1.39 2.205 1.55 2.65 ;
        RECT 2.87 2.205 3.03 2.65 ;
        RECT 3.61 1.995 3.77 2.65 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 0.735 5.46 0.945 ;
        RECT 5.46 0.64 5.62 4.54 ;
        RECT 5.62 0.735 5.665 0.945 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 6.24 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 6.24 0.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.64 0.44 2.835 ;
      RECT 0.28 2.835 2.13 3.045 ;
      RECT 0.28 4.28 0.44 4.74 ;
      RECT 1.02 0.3 1.18 0.9 ;
      RECT 1.76 3.045 1.92 4.54 ;
      RECT 2.13 2.39 2.29 3.045 ;
      RECT 2.435 3.255 4.35 3.465 ;
      RECT 2.475 0.625 2.685 0.915 ;
      RECT 2.5 0.48 2.66 0.625 ;
      RECT 2.5 0.915 2.66 0.96 ;
      RECT 2.5 4.28 2.66 4.74 ;
      RECT 3.24 0.64 3.4 1.785 ;
      RECT 3.24 3.465 3.4 4.54 ;
      RECT 3.4 1.575 5.09 1.785 ;
      RECT 3.955 4.265 4.165 4.555 ;
      RECT 3.98 4.08 4.14 4.265 ;
      RECT 3.98 4.555 4.14 4.56 ;
      RECT 4.35 2.39 4.51 3.465 ;
      RECT 4.72 0.3 4.88 0.9 ;
      RECT 4.72 4.28 4.88 4.74 ;
      RECT 5.09 1.575 5.25 2.65 ;
    LAYER Via1 ;
      RECT 2.485 0.675 2.675 0.865 ;
      RECT 2.485 3.265 2.675 3.455 ;
      RECT 3.965 1.585 4.155 1.775 ;
      RECT 3.965 4.315 4.155 4.505 ;
    LAYER Metal2 ;
      RECT 2.48 0.625 2.68 3.505 ;
      RECT 3.96 1.535 4.16 4.555 ;
  END
END ulm_tspc_dff_x1
END LIBRARY
