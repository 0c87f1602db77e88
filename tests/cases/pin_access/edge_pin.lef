# Pin on the cell edge
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO EDGE_PIN
  CLASS CORE ;
  FOREIGN EDGE_PIN ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.460 ;
  SYMMETRY X Y ;
  SITE polyguard_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 1.410 1.440 3.670 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.440 5.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END EDGE_PIN
END LIBRARY
