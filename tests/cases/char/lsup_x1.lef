VERSION 5.7 ;
MACRO lsup_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12 BY 7.56 ;
  SITE DoubleSite ;
END lsup_x1
END LIBRARY
