# Written by lumploadreg (python -m lumploadreg) from the ring_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_n 0 0 ;
  SIZE 37.560 BY 12.960 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 12.340 ;
        LAYER Metal1 ;
          RECT 35.940 0.620 36.940 12.340 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 35.940 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 11.340 35.940 12.340 ;
    END
  END VIN
  OBS
  END
END ring_n

END LIBRARY
