MACRO domino_no_probe
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END domino_no_probe
