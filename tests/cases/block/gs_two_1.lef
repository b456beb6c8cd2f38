VERSION 5.8 ;

MACRO gs_two_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END gs_two_1

END LIBRARY
