VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE mfab_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END mfab_site

END LIBRARY
