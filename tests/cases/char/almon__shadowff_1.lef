VERSION 5.7 ;
MACRO almon__shadowff_1
  CLASS CORE ;
  SIZE 18.40 BY 2.72 ;
END almon__shadowff_1
END LIBRARY
