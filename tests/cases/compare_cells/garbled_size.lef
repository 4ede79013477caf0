VERSION 5.7 ;
MACRO hand_cell
  CLASS CORE ;
  SIZE 2.400 B 3.360 ;
END hand_cell
END LIBRARY
