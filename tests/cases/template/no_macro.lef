# Cut-down sg13g2_io LEF with the rail, pad and p2c figures of sg13g2_IOPadIn
# on Metal2 to Metal4 only.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.000 BY 180.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 2.000 178.000 ;
    END
  END vdd
END sg13g2_Filler200

END LIBRARY
