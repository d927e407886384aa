MACRO flop
  CLASS CORE ;
END flop
