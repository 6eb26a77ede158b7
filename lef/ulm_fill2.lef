# Written by ulpmemtest synth from cdl/ulm_fill2.cdl and cells/ulm_fill2.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_fill2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ulm_fill2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 0.96 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 0.96 0.3 ;
    END
  END VSS
END ulm_fill2
END LIBRARY
