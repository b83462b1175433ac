VERSION 5.7 ;
MACRO demo_inv_2
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END demo_inv_2
MACRO demo_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 2.720 ;
END demo_inv_4
MACRO demo_bad
  CLASS CORE ;
  SIZE 1.840 2.720 ;
END demo_bad
END LIBRARY
