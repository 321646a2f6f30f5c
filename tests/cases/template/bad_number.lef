VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.1x6 ;
  AREA 0.09 ;
  SPACING 0.18 ;
END Metal1

END LIBRARY
