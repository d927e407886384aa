VERSION 5.8 ;
MACRO first_cell
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END first_cell
MACRO flop
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SITE CoreSite ;
END flop
END LIBRARY
