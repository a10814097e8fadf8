# Written by lumploadreg (python -m lumploadreg) from the stack_vcn object; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO stack_vcn
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_vcn 0 0 ;
  SIZE 46.505 BY 9.615 ;
  SYMMETRY X Y ;
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.780 1.180 3.080 ;
    END
  END VCN
  PIN NC1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
        LAYER Metal2 ;
          RECT 0.000 2.180 1.180 2.480 ;
    END
  END NC1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
        LAYER Metal1 ;
          RECT 0.180 0.180 1.180 9.435 ;
        LAYER Metal1 ;
          RECT 45.325 0.180 46.325 9.435 ;
        LAYER Metal1 ;
          RECT 1.180 0.180 45.325 1.180 ;
        LAYER Metal1 ;
          RECT 1.180 8.435 45.325 9.435 ;
        LAYER Metal2 ;
          RECT 0.000 3.380 1.180 3.680 ;
    END
  END VSS
  OBS
        LAYER Metal1 ;
          RECT 1.180 1.180 45.325 8.435 ;
        LAYER Metal2 ;
          RECT 1.180 1.180 45.325 8.435 ;
        LAYER Metal3 ;
          RECT 1.180 1.180 45.325 8.435 ;
  END
END stack_vcn

END LIBRARY
