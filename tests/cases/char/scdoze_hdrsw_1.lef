# Stand-in until the layout is drawn: the SIZE is made up.
MACRO scdoze_hdrsw_1
  CLASS CORE ;
  SIZE 5.76 BY 3.78 ;
END scdoze_hdrsw_1
