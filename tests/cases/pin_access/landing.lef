# Pin as wide as the smallest Via1 landing
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO LANDING
  CLASS CORE ;
  FOREIGN LANDING ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.460 ;
  SYMMETRY X Y ;
  SITE polyguard_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.410 0.825 3.670 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.235 0.530 0.435 4.930 ;
      RECT 1.005 0.530 1.205 4.930 ;
  END
END LANDING
END LIBRARY
