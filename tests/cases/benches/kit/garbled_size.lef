VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
SITE DoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END DoubleSite
MACRO lsup_x1_narrow
  CLASS CORE ;
  FOREIGN lsup_x1_narrow ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 7.560 ;
  SITE DoubleSite ;
END lsup_x1_narrow
MACRO lsup_x1
  CLASS CORE ;
  FOREIGN lsup_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 1.400 0.650 1.840 ;
    END
  END A
END lsup_x1
END LIBRARY
