# Written by lumploadreg (python -m lumploadreg) from the ring_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_p 0 0 ;
  SIZE 132.005 BY 11.980 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 11.800 ;
        LAYER Metal1 ;
          RECT 130.825 0.180 131.825 11.800 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 130.825 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 10.800 130.825 11.800 ;
    END
  END VSS
  OBS
  END
END ring_p

END LIBRARY
