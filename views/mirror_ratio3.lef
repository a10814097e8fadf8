# Written by lumploadreg (python -m lumploadreg) from the mirror_ratio3 object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_ratio3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_ratio3 0 0 ;
  SIZE 24.120 BY 10.590 ;
  SYMMETRY X Y ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END B
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 9.970 ;
        LAYER Metal1 ;
          RECT 22.500 0.620 23.500 9.970 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 22.500 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 8.970 22.500 9.970 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 22.500 8.970 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 22.500 8.970 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 22.500 8.970 ;
  END
END mirror_ratio3

END LIBRARY
