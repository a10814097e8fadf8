# Written by lumploadreg (python -m lumploadreg) from the pair_min object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_min 0 0 ;
  SIZE 17.735 BY 14.660 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.220 1.620 3.520 ;
    END
  END A
  PIN A2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.620 1.620 2.920 ;
    END
  END A2
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 6.280 1.620 6.580 ;
    END
  END VREF
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 6.880 1.620 7.180 ;
    END
  END FB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 14.040 ;
        LAYER Metal1 ;
          RECT 16.115 0.620 17.115 14.040 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 16.115 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 13.040 16.115 14.040 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
        LAYER Metal2 ;
          RECT 0.000 8.680 1.620 8.980 ;
    END
  END TAIL
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 16.115 13.040 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 16.115 13.040 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 16.115 13.040 ;
  END
END pair_min

END LIBRARY
