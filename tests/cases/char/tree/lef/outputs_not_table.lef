MACRO outputs_not_table
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END outputs_not_table
