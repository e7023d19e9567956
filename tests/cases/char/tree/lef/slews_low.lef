MACRO slews_low
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END slews_low
