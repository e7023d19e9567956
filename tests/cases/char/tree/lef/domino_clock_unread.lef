MACRO domino_clock_unread
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END domino_clock_unread
