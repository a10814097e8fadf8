# Written by lumploadreg (python -m lumploadreg) from the rarray_three object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rarray_three
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rarray_three 0 0 ;
  SIZE 29.760 BY 16.220 ;
  SYMMETRY X Y ;
  PIN T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END T
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 12.540 1.180 12.840 ;
    END
  END M1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 13.140 1.180 13.440 ;
    END
  END M2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 16.040 ;
        LAYER Metal1 ;
          RECT 28.580 0.180 29.580 16.040 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 28.580 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 15.040 28.580 16.040 ;
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
        LAYER Metal2 ;
          RECT 0.000 13.740 1.180 14.040 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 28.580 15.040 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 28.580 15.040 ;
  END
END rarray_three

END LIBRARY
