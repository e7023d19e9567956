MACRO reads_output
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END reads_output
