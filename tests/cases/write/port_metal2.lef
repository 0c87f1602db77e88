VERSION 5.7 ;
MACRO T
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.210 1.000 ;
      LAYER Metal2 ;
        RECT 0.000 0.600 0.200 1.500 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 1.000 0.000 1.210 1.000 ;
  END
END T
END LIBRARY
