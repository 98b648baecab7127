# site.lef    the row site of the datasheet tests
VERSION 5.8 ;

SITE clCoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END clCoreSite

END LIBRARY
