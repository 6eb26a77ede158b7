# Written by ulpmemtest synth from cdl/ulm_fill1.cdl and cells/ulm_fill1.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_fill1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ulm_fill1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 0.48 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 0.48 0.3 ;
    END
  END VSS
END ulm_fill1
END LIBRARY
