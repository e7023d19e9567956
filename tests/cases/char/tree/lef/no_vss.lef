MACRO no_vss
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END no_vss
