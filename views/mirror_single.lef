# Written by lumploadreg (python -m lumploadreg) from the mirror_single object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_single
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_single 0 0 ;
  SIZE 10.920 BY 7.790 ;
  SYMMETRY X Y ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END C
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 7.170 ;
        LAYER Metal1 ;
          RECT 9.300 0.620 10.300 7.170 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 9.300 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 6.170 9.300 7.170 ;
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 9.300 6.170 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 9.300 6.170 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 9.300 6.170 ;
  END
END mirror_single

END LIBRARY
