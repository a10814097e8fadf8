# Written by lumploadreg (python -m lumploadreg) from the ring_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_p 0 0 ;
  SIZE 173.525 BY 11.510 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 11.330 ;
        LAYER Metal1 ;
          RECT 172.345 0.180 173.345 11.330 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 172.345 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 10.330 172.345 11.330 ;
    END
  END VSS
  OBS
  END
END ring_p

END LIBRARY
