# Written by lumploadreg (python -m lumploadreg) from the row_stack_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO row_stack_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN row_stack_n 0 0 ;
  SIZE 31.685 BY 10.215 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END A
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END B
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 7.140 1.180 7.440 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 7.740 1.180 8.040 ;
    END
  END GB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 10.035 ;
        LAYER Metal1 ;
          RECT 30.505 0.180 31.505 10.035 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 30.505 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 9.035 30.505 10.035 ;
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 30.505 9.035 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 30.505 9.035 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 30.505 9.035 ;
  END
END row_stack_n

END LIBRARY
