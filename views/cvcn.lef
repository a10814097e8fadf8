# Written by lumploadreg (python -m lumploadreg) from the cvcn object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cvcn
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cvcn 0 0 ;
  SIZE 44.790 BY 44.790 ;
  SYMMETRY X Y ;
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER TopMetal1 ;
          RECT 0.000 13.695 2.000 15.695 ;
    END
  END VCN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal5 ;
          RECT 13.695 0.000 15.695 2.000 ;
    END
  END VSS
  OBS
        LAYER Metal5 ;
          RECT 2.000 2.000 44.790 44.790 ;
        LAYER TopMetal1 ;
          RECT 2.000 2.000 44.790 44.790 ;
  END
END cvcn

END LIBRARY
