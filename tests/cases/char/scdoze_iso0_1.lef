# Stand-in until the layout is drawn: the SIZE is made up.
MACRO scdoze_iso0_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
END scdoze_iso0_1
