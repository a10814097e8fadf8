# Written by lumploadreg (python -m lumploadreg) from the ring_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_p 0 0 ;
  SIZE 72.005 BY 12.210 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 12.030 ;
        LAYER Metal1 ;
          RECT 70.825 0.180 71.825 12.030 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 70.825 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 11.030 70.825 12.030 ;
    END
  END VSS
  OBS
  END
END ring_p

END LIBRARY
