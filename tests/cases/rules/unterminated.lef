# A LAYER block that never ends

VERSION 5.8 ;

LAYER Metal1
  TYPE		ROUTING ;
  PITCH		0.42 ;

END LIBRARY
