# Written by ulpmemtest synth from cdl/ulm_fill4.cdl and cells/ulm_fill4.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ulm_fill4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ulm_fill4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ulm_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 1.92 5.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 1.92 0.3 ;
    END
  END VSS
END ulm_fill4
END LIBRARY
