# Written by lumploadreg (python -m lumploadreg) from the pair_cg object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_cg
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_cg 0 0 ;
  SIZE 50.605 BY 18.410 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END B
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END A
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END C
  PIN A2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END A2
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 15.860 1.180 16.160 ;
    END
  END VCN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 18.230 ;
        LAYER Metal1 ;
          RECT 49.425 0.180 50.425 18.230 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 49.425 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 17.230 49.425 18.230 ;
        LAYER Metal2 ;
          RECT 0.000 4.580 1.180 4.880 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 49.425 17.230 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 49.425 17.230 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 49.425 17.230 ;
  END
END pair_cg

END LIBRARY
