MACRO flop
  SIZE 13.44 x 3.78 ;
END flop
