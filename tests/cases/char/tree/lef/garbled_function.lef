MACRO garbled_function
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END garbled_function
