VERSION 5.7 ;
MACRO first_1
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END first_1
MACRO second_2
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END second_2
END LIBRARY
