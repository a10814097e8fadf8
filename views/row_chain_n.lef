# Written by lumploadreg (python -m lumploadreg) from the row_chain_n object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO row_chain_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN row_chain_n 0 0 ;
  SIZE 16.205 BY 10.115 ;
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
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 7.040 1.180 7.340 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 9.935 ;
        LAYER Metal1 ;
          RECT 15.025 0.180 16.025 9.935 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 15.025 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 8.935 15.025 9.935 ;
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 15.025 8.935 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 15.025 8.935 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 15.025 8.935 ;
  END
END row_chain_n

END LIBRARY
