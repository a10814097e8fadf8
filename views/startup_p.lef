# Written by lumploadreg (python -m lumploadreg) from the startup_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO startup_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN startup_p 0 0 ;
  SIZE 39.720 BY 7.790 ;
  SYMMETRY X Y ;
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END X
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.800 1.620 5.100 ;
    END
  END VCN
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 7.170 ;
        LAYER Metal1 ;
          RECT 38.100 0.620 39.100 7.170 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 38.100 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 6.170 38.100 7.170 ;
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 38.100 6.170 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 38.100 6.170 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 38.100 6.170 ;
  END
END startup_p

END LIBRARY
