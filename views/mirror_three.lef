# Written by lumploadreg (python -m lumploadreg) from the mirror_three object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_three
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_three 0 0 ;
  SIZE 26.425 BY 9.040 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END B
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END C
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 6.490 1.180 6.790 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 8.860 ;
        LAYER Metal1 ;
          RECT 25.245 0.180 26.245 8.860 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 25.245 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 7.860 25.245 8.860 ;
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 25.245 7.860 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 25.245 7.860 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 25.245 7.860 ;
  END
END mirror_three

END LIBRARY
