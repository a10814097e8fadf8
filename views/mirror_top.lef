# Written by lumploadreg (python -m lumploadreg) from the mirror_top object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_top
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_top 0 0 ;
  SIZE 51.800 BY 18.090 ;
  SYMMETRY X Y ;
  PIN D10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END D10
  PIN D9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END D9
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 15.100 1.620 15.400 ;
    END
  END C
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
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 50.180 16.470 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 50.180 16.470 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 50.180 16.470 ;
  END
END mirror_top

END LIBRARY
