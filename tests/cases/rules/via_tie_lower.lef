# Equal Metal1 areas, the narrower in x last

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.15 -0.1 0.15 0.1 ;
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_XX

VIA Via1_YY DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.15 0.1 0.15 ;
  LAYER Metal2 ;
    RECT -0.15 -0.1 0.15 0.1 ;
END Via1_YY

END LIBRARY
