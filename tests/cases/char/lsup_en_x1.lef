VERSION 5.7 ;
MACRO lsup_en_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 15.36 BY 7.56 ;
  SITE DoubleSite ;
END lsup_en_x1
END LIBRARY
