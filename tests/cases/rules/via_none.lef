# A via between Metal2 and Metal3 only

VIA Via2_XX DEFAULT
  LAYER Metal2 ;
    RECT -0.1 -0.15 0.1 0.15 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.1 -0.15 0.1 0.15 ;
END Via2_XX

END LIBRARY
