MACRO uvmon_inv_4
  CLASS CORE ;
  SIZE 3.220 BY 2.720 ;
END uvmon_inv_4
