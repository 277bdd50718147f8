VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
SITE DoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END DoubleSite
MACRO lsup_en_x1
  CLASS CORE ;
  FOREIGN lsup_en_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.260 1.400 1.650 1.840 ;
    END
  END EN
END lsup_en_x1
END LIBRARY
