VERSION 5.7 ;
MACRO lsdn_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SITE DoubleSite ;
END lsdn_x1
END LIBRARY
