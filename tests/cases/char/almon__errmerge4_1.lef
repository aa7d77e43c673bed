VERSION 5.7 ;
MACRO almon__errmerge4_1
  CLASS CORE ;
  SIZE 5.98 BY 2.72 ;
END almon__errmerge4_1
