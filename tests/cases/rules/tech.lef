# Small technology LEF for the rule reader

VERSION 5.8 ;
BUSBITCHARS "[]" ;
MANUFACTURINGGRID 0.005 ;

LAYER Metal1
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.18    0.18    0.18
  WIDTH 10.0        0.18    0.22    0.60 ;
  PITCH		0.42 ;
  #PITCH	0.50 ;
  OFFSET	0.0 ;
  WIDTH		0.16 ;
END Metal1

LAYER Via1
  TYPE		CUT ;
END Via1

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  WIDTH		0.20 ;
END Metal2

LAYER Metal3
  TYPE		ROUTING ;
  PITCH		0.42 ;
  PITCH		0.48 ;
END Metal3

LAYER Metal4
  TYPE		ROUTING ;
  PITCH		0.48 ;
  PITCH		0.42 ;
END Metal4

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.19 -0.145 0.19 0.145 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via1_XX

END LIBRARY
