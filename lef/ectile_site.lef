VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ectile_cml_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 12.600 ;
END ectile_cml_site

END LIBRARY
