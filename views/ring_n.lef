# Written by lumploadreg (python -m lumploadreg) from the ring_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_n 0 0 ;
  SIZE 51.800 BY 18.090 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 17.470 ;
        LAYER Metal1 ;
          RECT 50.180 0.620 51.180 17.470 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 50.180 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 16.470 50.180 17.470 ;
    END
  END VIN
  OBS
  END
END ring_n

END LIBRARY
