# Written by lumploadreg (python -m lumploadreg) from the mirror_fold object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_fold
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_fold 0 0 ;
  SIZE 72.005 BY 12.210 ;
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
          RECT 0.000 9.660 1.180 9.960 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 12.030 ;
        LAYER Metal1 ;
          RECT 70.825 0.180 71.825 12.030 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 70.825 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 11.030 70.825 12.030 ;
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 70.825 11.030 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 70.825 11.030 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 70.825 11.030 ;
  END
END mirror_fold

END LIBRARY
