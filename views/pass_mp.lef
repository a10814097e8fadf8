# Written by lumploadreg (python -m lumploadreg) from the pass_mp object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pass_mp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pass_mp 0 0 ;
  SIZE 66.430 BY 15.690 ;
  SYMMETRY X Y ;
  PIN VOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.920 1.620 6.920 ;
    END
  END VOUT
  PIN RR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 4.620 ;
    END
  END RR
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 12.700 1.620 13.000 ;
    END
  END B
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 15.070 ;
        LAYER Metal1 ;
          RECT 64.810 0.620 65.810 15.070 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 64.810 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 14.070 64.810 15.070 ;
        LAYER Metal2 ;
          RECT 0.000 7.220 1.620 9.220 ;
    END
  END VIN
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 64.810 14.070 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 64.810 14.070 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 64.810 14.070 ;
  END
END pass_mp

END LIBRARY
