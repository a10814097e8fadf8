# Written by lumploadreg (python -m lumploadreg) from the mirror_stack3 object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_stack3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_stack3 0 0 ;
  SIZE 29.400 BY 9.090 ;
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
          RECT 0.620 0.620 1.620 8.470 ;
        LAYER Metal1 ;
          RECT 27.780 0.620 28.780 8.470 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 27.780 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 7.470 27.780 8.470 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 27.780 7.470 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 27.780 7.470 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 27.780 7.470 ;
  END
END mirror_stack3

END LIBRARY
