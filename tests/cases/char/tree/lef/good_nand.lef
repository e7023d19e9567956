MACRO good_nand
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END good_nand
