# Written by lumploadreg (python -m lumploadreg) from the rarray_min object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rarray_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_min 0 0 ;
  SIZE 12.760 BY 9.920 ;
  SYMMETRY X Y ;
  PIN T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END T
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END M
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 9.740 ;
        LAYER Metal1 ;
          RECT 11.580 0.180 12.580 9.740 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 11.580 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 8.740 11.580 9.740 ;
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
        LAYER Metal2 ;
          RECT 0.000 7.440 1.180 7.740 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 11.580 8.740 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 11.580 8.740 ;
  END
END rarray_min

END LIBRARY
