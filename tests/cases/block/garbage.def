this is not a DEF
