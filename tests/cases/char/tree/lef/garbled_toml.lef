MACRO garbled_toml
  CLASS CORE ;
  SIZE 13.440 BY 7.560 ;
END garbled_toml
