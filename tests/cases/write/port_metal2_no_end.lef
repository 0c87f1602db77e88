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
END LIBRARY
