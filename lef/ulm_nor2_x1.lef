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
        RECT 0.575 1.995 0.865 2.205 ;
        RECT 0.64 2.205 0.8 2.65 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.415 1.36 2.625 ;
        RECT 1.36 2.39 1.52 2.65 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 0.75 1.16 1.785 ;
        RECT 1.16 1.575 1.88 1.785 ;
        RECT 1.72 1.785 1.88 4.4 ;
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
      RECT 0.28 0.3 0.44 1.01 ;
      RECT 0.28 3.42 0.44 4.74 ;
      RECT 1.72 0.3 1.88 1.01 ;
  END
END ulm_nor2_x1
END LIBRARY
