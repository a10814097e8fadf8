# Written by lumploadreg (python -m lumploadreg) from the mim_grid object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_grid
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mim_grid 0 0 ;
  SIZE 25.660 BY 24.400 ;
  SYMMETRY X Y ;
  PIN T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER TopMetal1 ;
          RECT 0.000 8.600 2.000 10.600 ;
    END
  END T
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal5 ;
          RECT 7.160 0.000 9.160 2.000 ;
    END
  END M
  OBS
        LAYER Metal5 ;
          RECT 2.000 2.000 25.660 24.400 ;
        LAYER TopMetal1 ;
          RECT 2.000 2.000 25.660 24.400 ;
  END
END mim_grid

END LIBRARY
