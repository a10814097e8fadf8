# Written by lumploadreg (python -m lumploadreg) from the rdiv object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rdiv
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rdiv 0 0 ;
  SIZE 44.260 BY 29.820 ;
  SYMMETRY X Y ;
  PIN VOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END VOUT
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 26.740 1.180 27.040 ;
    END
  END FB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 29.640 ;
        LAYER Metal1 ;
          RECT 43.080 0.180 44.080 29.640 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 43.080 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 28.640 43.080 29.640 ;
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
        LAYER Metal2 ;
          RECT 0.000 27.340 1.180 27.640 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 43.080 28.640 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 43.080 28.640 ;
  END
END rdiv

END LIBRARY
