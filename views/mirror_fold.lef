# Written by lumploadreg (python -m lumploadreg) from the mirror_fold object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_fold
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_fold 0 0 ;
  SIZE 173.525 BY 11.510 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.580 1.180 4.880 ;
    END
  END A
  PIN A2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END A2
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END VBP
  PIN VCP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END VCP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 11.330 ;
        LAYER Metal1 ;
          RECT 172.345 0.180 173.345 11.330 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 172.345 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 10.330 172.345 11.330 ;
        LAYER Metal2 ;
          RECT 0.000 5.180 1.180 5.480 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 172.345 10.330 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 172.345 10.330 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 172.345 10.330 ;
  END
END mirror_fold

END LIBRARY
