MACRO domino_no_clock
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END domino_no_clock
