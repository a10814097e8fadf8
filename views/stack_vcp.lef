# Written by lumploadreg (python -m lumploadreg) from the stack_vcp object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO stack_vcp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_vcp 0 0 ;
  SIZE 16.920 BY 10.690 ;
  SYMMETRY X Y ;
  PIN VCP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END VCP
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 10.070 ;
        LAYER Metal1 ;
          RECT 15.300 0.620 16.300 10.070 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 15.300 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 9.070 15.300 10.070 ;
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 15.300 9.070 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 15.300 9.070 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 15.300 9.070 ;
  END
END stack_vcp

END LIBRARY
