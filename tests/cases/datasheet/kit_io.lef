VERSION 5.7 ;

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadIn

MACRO sg13g2_IOPadVdd
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN sg13g2_IOPadVdd 0.000 0.000 ;
    SIZE 80.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
END sg13g2_IOPadVdd

END LIBRARY
