VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE chime_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 2.04 ;
END chime_site

END LIBRARY
