MACRO no_outputs
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END no_outputs
