# Written by lumploadreg (python -m lumploadreg) from the row_single_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO row_single_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN row_single_p 0 0 ;
  SIZE 39.720 BY 18.090 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END D
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END S
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 15.100 1.620 15.400 ;
    END
  END G
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 17.470 ;
        LAYER Metal1 ;
          RECT 38.100 0.620 39.100 17.470 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 38.100 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 16.470 38.100 17.470 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 38.100 16.470 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 38.100 16.470 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 38.100 16.470 ;
  END
END row_single_p

END LIBRARY
