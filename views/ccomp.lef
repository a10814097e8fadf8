# Written by lumploadreg (python -m lumploadreg) from the ccomp object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ccomp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ccomp 0 0 ;
  SIZE 44.800 BY 44.800 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER TopMetal1 ;
          RECT 0.000 13.700 2.000 15.700 ;
    END
  END A
  PIN SENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal5 ;
          RECT 13.700 0.000 15.700 2.000 ;
    END
  END SENSE
  OBS
        LAYER Metal5 ;
          RECT 2.000 2.000 44.800 44.800 ;
        LAYER TopMetal1 ;
          RECT 2.000 2.000 44.800 44.800 ;
  END
END ccomp

END LIBRARY
