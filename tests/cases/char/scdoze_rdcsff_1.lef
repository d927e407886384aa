# Stand-in until the layout is drawn: the SIZE is made up (40 sites).
MACRO scdoze_rdcsff_1
  CLASS CORE ;
  SIZE 19.2 BY 3.78 ;
END scdoze_rdcsff_1
