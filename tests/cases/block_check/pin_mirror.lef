# Pins on the grid as drawn and off it in one mirror, because ODD_X1 is not a
# whole number of sites wide and TALL_X1 is not a whole number of tracks high
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ODD_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.680 BY 2.940 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.100 0.300 1.360 ;
    END
  END A
END ODD_X1

MACRO TALL_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.200 0.650 1.300 ;
    END
  END A
END TALL_X1

END LIBRARY
