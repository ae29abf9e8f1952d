# INV_X1.A stops 0.005 um right of the 0.24 um column
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X1
  CLASS CORE ;
  FOREIGN INV_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 2.940 ;
  SYMMETRY X Y ;
  SITE crest7 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.100 0.650 1.360 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.840 1.420 1.080 2.550 ;
        RECT 0.840 1.100 1.310 1.420 ;
        RECT 0.840 0.320 1.080 1.100 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.800 1.440 3.080 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.440 0.140 ;
    END
  END VSS
END INV_X1

END LIBRARY
