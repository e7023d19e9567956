MACRO wrong_kind
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END wrong_kind
