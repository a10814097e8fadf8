# Written by lumploadreg (python -m lumploadreg) from the ring_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_n 0 0 ;
  SIZE 37.560 BY 13.090 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 12.470 ;
        LAYER Metal1 ;
          RECT 35.940 0.620 36.940 12.470 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 35.940 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 11.470 35.940 12.470 ;
    END
  END VIN
  OBS
  END
END ring_n

END LIBRARY
