# Written by lumploadreg (python -m lumploadreg) from the mirror_top object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_top
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_top 0 0 ;
  SIZE 37.560 BY 13.090 ;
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
          RECT 0.620 0.620 1.620 12.470 ;
        LAYER Metal1 ;
          RECT 35.940 0.620 36.940 12.470 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 35.940 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 11.470 35.940 12.470 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 35.940 11.470 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 35.940 11.470 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 35.940 11.470 ;
  END
END mirror_top

END LIBRARY
