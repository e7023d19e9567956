MACRO good_domino
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END good_domino
