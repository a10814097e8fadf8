# Written by lumploadreg (python -m lumploadreg) from the bias_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_n 0 0 ;
  SIZE 41.285 BY 9.810 ;
  SYMMETRY X Y ;
  PIN NBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END NBN
  PIN NBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END NBP
  PIN NRB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END NRB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 9.630 ;
        LAYER Metal1 ;
          RECT 40.105 0.180 41.105 9.630 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 40.105 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 8.630 40.105 9.630 ;
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 40.105 8.630 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 40.105 8.630 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 40.105 8.630 ;
  END
END bias_n

END LIBRARY
