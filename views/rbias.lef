# Written by lumploadreg (python -m lumploadreg) from the rbias object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rbias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rbias 0 0 ;
  SIZE 21.760 BY 28.020 ;
  SYMMETRY X Y ;
  PIN NRB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END NRB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 27.840 ;
        LAYER Metal1 ;
          RECT 20.580 0.180 21.580 27.840 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 20.580 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 26.840 20.580 27.840 ;
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
        LAYER Metal2 ;
          RECT 0.000 25.540 1.180 25.840 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 20.580 26.840 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 20.580 26.840 ;
  END
END rbias

END LIBRARY
