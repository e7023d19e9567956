MACRO limits_inside
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END limits_inside
