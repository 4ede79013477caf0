VERSION 5.7 ;
MACRO other_cell
  CLASS CORE ;
  SIZE 9.600 BY 3.360 ;
END other_cell
MACRO hand_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
  END A
END hand_cell
END LIBRARY
