MACRO scdoze_dcsff_1
  CLASS CORE ;
  SIZE 13.44 BY 3.78 ;
END scdoze_dcsff_1
