# Written by lumploadreg (python -m lumploadreg) from the cbyp object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cbyp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cbyp 0 0 ;
  SIZE 16.135 BY 28.270 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER TopMetal1 ;
          RECT 0.000 9.565 2.000 11.565 ;
    END
  END B
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal5 ;
          RECT 9.565 0.000 11.565 2.000 ;
    END
  END VIN
  OBS
        LAYER Metal5 ;
          RECT 2.000 2.000 16.135 28.270 ;
        LAYER TopMetal1 ;
          RECT 2.000 2.000 16.135 28.270 ;
  END
END cbyp

END LIBRARY
