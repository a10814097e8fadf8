# Written by lumploadreg (python -m lumploadreg) from the mirror_min_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_min_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_min_n 0 0 ;
  SIZE 14.705 BY 7.510 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END A
  PIN A2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END A2
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.960 1.180 5.260 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 7.330 ;
        LAYER Metal1 ;
          RECT 13.525 0.180 14.525 7.330 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 13.525 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 6.330 13.525 7.330 ;
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 13.525 6.330 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 13.525 6.330 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 13.525 6.330 ;
  END
END mirror_min_n

END LIBRARY
