# Written by lumploadreg (python -m lumploadreg) from the startup_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO startup_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN startup_n 0 0 ;
  SIZE 42.185 BY 12.615 ;
  SYMMETRY X Y ;
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END X
  PIN NBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END NBP
  PIN NBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 9.540 1.180 9.840 ;
    END
  END NBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 12.435 ;
        LAYER Metal1 ;
          RECT 41.005 0.180 42.005 12.435 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 41.005 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 11.435 41.005 12.435 ;
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 41.005 11.435 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 41.005 11.435 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 41.005 11.435 ;
  END
END startup_n

END LIBRARY
