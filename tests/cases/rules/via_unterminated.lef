# A VIA without END

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.15 0.1 0.15 ;
  LAYER Metal2 ;
    RECT -0.1 -0.15 0.1 0.15 ;

END LIBRARY
