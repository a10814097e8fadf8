# Written by lumploadreg (python -m lumploadreg) from the rbias object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rbias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rbias 0 0 ;
  SIZE 33.760 BY 30.420 ;
  SYMMETRY X Y ;
  PIN NRB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END NRB
  PIN RR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END RR
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 30.240 ;
        LAYER Metal1 ;
          RECT 32.580 0.180 33.580 30.240 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 32.580 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 29.240 32.580 30.240 ;
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
        LAYER Metal2 ;
          RECT 0.000 27.940 1.180 28.240 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 32.580 29.240 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 32.580 29.240 ;
  END
END rbias

END LIBRARY
