# Written by lumploadreg (python -m lumploadreg) from the bias_p object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_p 0 0 ;
  SIZE 48.120 BY 11.290 ;
  SYMMETRY X Y ;
  PIN NBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.420 1.620 4.720 ;
    END
  END NBP
  PIN NBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
    END
  END NBN
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END VBN
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END VCN
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 10.670 ;
        LAYER Metal1 ;
          RECT 46.500 0.620 47.500 10.670 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 46.500 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 9.670 46.500 10.670 ;
        LAYER Metal2 ;
          RECT 0.000 5.020 1.620 5.320 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 46.500 9.670 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 46.500 9.670 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 46.500 9.670 ;
  END
END bias_p

END LIBRARY
