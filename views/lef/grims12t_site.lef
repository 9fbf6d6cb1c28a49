# Site of the Grims 12-track library: 0.46 um x 4.08 um (tech/grims12t.mk).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE grims12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.08 ;
END grims12t_site

END LIBRARY
