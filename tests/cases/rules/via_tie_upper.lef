# Equal Metal1 landings, the narrower Metal2 in x last

VIA Via1_YX DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.15 0.1 0.15 ;
  LAYER Metal2 ;
    RECT -0.15 -0.1 0.15 0.1 ;
END Via1_YX

VIA Via1_YY DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.15 0.1 0.15 ;
  LAYER Metal2 ;
    RECT -0.1 -0.15 0.1 0.15 ;
END Via1_YY

END LIBRARY
