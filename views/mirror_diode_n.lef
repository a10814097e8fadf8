# Written by lumploadreg (python -m lumploadreg) from the mirror_diode_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_diode_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_diode_n 0 0 ;
  SIZE 20.725 BY 10.210 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END G
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 10.030 ;
        LAYER Metal1 ;
          RECT 19.545 0.180 20.545 10.030 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 19.545 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 9.030 19.545 10.030 ;
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 19.545 9.030 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 19.545 9.030 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 19.545 9.030 ;
  END
END mirror_diode_n

END LIBRARY
