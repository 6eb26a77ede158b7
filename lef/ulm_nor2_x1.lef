# Written by ulpmemtest synth from cdl/ulm_nor2_x1.cdl and cells/ulm_nor2_x1.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_nor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulm_nor2_x1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.415 0.65 2.625 ;
        RECT 0.65 2.39 0.81 2.65 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.39 1.55 2.65 ;
        RECT 1.55 2.415 1.825 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.02 0.64 1.18 2.835 ;
        RECT 1.02 2.835 1.76 3.045 ;
        RECT 1.76 2.835 1.92 4.43 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 2.4 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 2.4 0.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.3 0.44 0.9 ;
      RECT 0.28 3.81 0.44 4.74 ;
      RECT 1.76 0.3 1.92 0.9 ;
  END
END ulm_nor2_x1
END LIBRARY
