# Two Via1 landings, the smaller Metal1 area last

VIA Via1_NARROW DEFAULT
  LAYER Metal1 ;
    RECT -0.08 -0.25 0.08 0.25 ;
  LAYER Via1 ;
    RECT -0.07 -0.07 0.07 0.07 ;
  LAYER Metal2 ;
    RECT -0.07 -0.25 0.07 0.25 ;
END Via1_NARROW

VIA Via1_SMALL DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.15 0.1 0.15 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.1 -0.2 0.1 0.2 ;
END Via1_SMALL

END LIBRARY
