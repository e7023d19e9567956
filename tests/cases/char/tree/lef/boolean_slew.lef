MACRO boolean_slew
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END boolean_slew
