MACRO stuck
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END stuck
