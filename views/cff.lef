# Written by lumploadreg (python -m lumploadreg) from the cff object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cff 0 0 ;
  SIZE 48.400 BY 48.400 ;
  SYMMETRY X Y ;
  PIN NFF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER TopMetal1 ;
          RECT 0.000 14.600 2.000 16.600 ;
    END
  END NFF
  PIN SENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal5 ;
          RECT 14.600 0.000 16.600 2.000 ;
    END
  END SENSE
  OBS
        LAYER Metal5 ;
          RECT 2.000 2.000 48.400 48.400 ;
        LAYER TopMetal1 ;
          RECT 2.000 2.000 48.400 48.400 ;
  END
END cff

END LIBRARY
