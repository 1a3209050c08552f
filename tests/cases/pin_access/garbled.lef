VERSION 5.7 ;
MACRO garbled
  CLASS CORE ;
  SIZE 1.380 BY ;
END garbled
END LIBRARY
