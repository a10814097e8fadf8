# Written by lumploadreg (python -m lumploadreg) from the mim_min object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mim_min 0 0 ;
  SIZE 10.780 BY 7.350 ;
  SYMMETRY X Y ;
  PIN T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER TopMetal1 ;
          RECT 0.000 5.175 2.000 7.175 ;
    END
  END T
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal5 ;
          RECT 5.270 0.000 7.270 2.000 ;
    END
  END M
  OBS
        LAYER Metal5 ;
          RECT 2.000 2.000 10.780 7.350 ;
        LAYER TopMetal1 ;
          RECT 2.000 2.000 10.780 7.350 ;
  END
END mim_min

END LIBRARY
