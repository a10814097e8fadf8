# Written by lumploadreg (python -m lumploadreg) from the pair_in object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_in
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_in 0 0 ;
  SIZE 70.455 BY 22.060 ;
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
          RECT 0.000 9.980 1.620 10.280 ;
    END
  END VREF
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 10.580 1.620 10.880 ;
    END
  END FB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal1 ;
          RECT 0.620 0.620 1.620 21.440 ;
        LAYER Metal1 ;
          RECT 68.835 0.620 69.835 21.440 ;
        LAYER Metal1 ;
          RECT 1.620 0.620 68.835 1.620 ;
        LAYER Metal1 ;
          RECT 1.620 20.440 68.835 21.440 ;
        LAYER Metal2 ;
          RECT 0.000 3.820 1.620 4.120 ;
        LAYER Metal2 ;
          RECT 0.000 12.380 1.620 12.680 ;
    END
  END TAIL
  OBS
        LAYER Metal1 ;
          RECT 1.620 1.620 68.835 20.440 ;
        LAYER Metal2 ;
          RECT 1.620 1.620 68.835 20.440 ;
        LAYER Metal3 ;
          RECT 1.620 1.620 68.835 20.440 ;
  END
END pair_in

END LIBRARY
