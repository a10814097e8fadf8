# Written by lumploadreg (python -m lumploadreg) from the cascode_top object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_top
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_top 0 0 ;
  SIZE 37.800 BY 19.290 ;
  SYMMETRY X Y ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.420 1.620 4.720 ;
    END
  END C
  PIN D10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END D10
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END B
  PIN D9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END D9
  PIN VCP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 16.300 1.620 16.600 ;
    END
  END VCP
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 18.670 ;
        LAYER Metal1 ;
          RECT 36.180 0.620 37.180 18.670 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 36.180 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 17.670 36.180 18.670 ;
        LAYER Metal2 ;
          RECT 0.000 5.020 1.620 5.320 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 36.180 17.670 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 36.180 17.670 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 36.180 17.670 ;
  END
END cascode_top

END LIBRARY
