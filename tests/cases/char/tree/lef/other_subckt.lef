MACRO other_subckt
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END other_subckt
