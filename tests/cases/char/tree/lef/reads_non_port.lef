MACRO reads_non_port
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END reads_non_port
