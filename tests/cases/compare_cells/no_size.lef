VERSION 5.7 ;
MACRO hand_cell
  CLASS CORE ;
END hand_cell
MACRO other_cell
  SIZE 9.600 BY 3.360 ;
END other_cell
END LIBRARY
