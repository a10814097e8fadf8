# Written by lumploadreg (python -m lumploadreg) from the floor_ff object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO floor_ff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN floor_ff 0 0 ;
  SIZE 19.505 BY 12.015 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 4.580 1.180 4.880 ;
    END
  END VIN
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.980 1.180 4.280 ;
    END
  END A
  PIN A2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END A2
  PIN NFF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END NFF
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END FB
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 8.340 1.180 8.640 ;
    END
  END VCN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 11.835 ;
        LAYER Metal1 ;
          RECT 18.325 0.180 19.325 11.835 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 18.325 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 10.835 18.325 11.835 ;
        LAYER Metal2 ;
          RECT 0.000 5.180 1.180 5.480 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 18.325 10.835 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 18.325 10.835 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 18.325 10.835 ;
  END
END floor_ff

END LIBRARY
