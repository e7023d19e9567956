MACRO function_not_text
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END function_not_text
