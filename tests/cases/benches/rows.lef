VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_buf

MACRO case_tall
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SITE CoreSite ;
END case_tall

MACRO case_garbled
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.9.2 BY 3.78 ;
  SITE CoreSite ;
END case_garbled

MACRO case_unsized
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END case_unsized

MACRO case_open
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;

END LIBRARY
