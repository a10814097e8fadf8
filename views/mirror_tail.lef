# Written by lumploadreg (python -m lumploadreg) from the mirror_tail object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_tail
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_tail 0 0 ;
  SIZE 17.280 BY 12.090 ;
  SYMMETRY X Y ;
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END VBP
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END TAIL
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 11.470 ;
        LAYER Metal1 ;
          RECT 15.660 0.620 16.660 11.470 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 15.660 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 10.470 15.660 11.470 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 15.660 10.470 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 15.660 10.470 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 15.660 10.470 ;
  END
END mirror_tail

END LIBRARY
