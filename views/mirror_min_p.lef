# Written by lumploadreg (python -m lumploadreg) from the mirror_min_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_min_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_min_p 0 0 ;
  SIZE 15.960 BY 8.390 ;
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
          RECT 0.620 0.620 1.620 7.770 ;
        LAYER Metal1 ;
          RECT 14.340 0.620 15.340 7.770 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 14.340 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 6.770 14.340 7.770 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 14.340 6.770 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 14.340 6.770 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 14.340 6.770 ;
  END
END mirror_min_p

END LIBRARY
