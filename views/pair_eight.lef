# Written by lumploadreg (python -m lumploadreg) from the pair_eight object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_eight
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_eight 0 0 ;
  SIZE 35.015 BY 18.060 ;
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
          RECT 0.000 7.980 1.620 8.280 ;
    END
  END VREF
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 8.580 1.620 8.880 ;
    END
  END FB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 17.440 ;
        LAYER Metal1 ;
          RECT 33.395 0.620 34.395 17.440 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 33.395 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 16.440 33.395 17.440 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
        LAYER Metal2 ;
          RECT 0.000 10.380 1.620 10.680 ;
    END
  END TAIL
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 33.395 16.440 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 33.395 16.440 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 33.395 16.440 ;
  END
END pair_eight

END LIBRARY
