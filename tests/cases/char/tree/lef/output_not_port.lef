MACRO output_not_port
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END output_not_port
