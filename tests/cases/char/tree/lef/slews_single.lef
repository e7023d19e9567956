MACRO slews_single
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END slews_single
