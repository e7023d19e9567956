# Opwor test block: two rows of four sites, cut down from a flow run of opwor_column_block
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN opwor_test_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 63360 24360 ) ;
ROW row_0 opwor_slice 4800 6720 N DO 4 BY 1 STEP 13440 0 ;
ROW row_1 opwor_slice 4800 14280 FS DO 4 BY 1 STEP 13440 0 ;
TRACKS X 420 DO 150 STEP 420 LAYER Metal1 ;
TRACKS Y 420 DO 57 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 131 STEP 480 LAYER Metal2 ;
TRACKS Y 480 DO 50 STEP 480 LAYER Metal2 ;
TRACKS X 420 DO 150 STEP 420 LAYER Metal3 ;
TRACKS Y 420 DO 57 STEP 420 LAYER Metal3 ;
TRACKS X 480 DO 131 STEP 480 LAYER Metal4 ;
TRACKS Y 480 DO 50 STEP 480 LAYER Metal4 ;
GCELLGRID X 0 DO 9 STEP 7200 ;
GCELLGRID Y 0 DO 4 STEP 7200 ;
VIAS 5 ;
    - via4_5_960_1260_3_2_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 145 50 50 55  + ROWCOL 3 2  ;
    - bus_via2 + RECT Metal3 ( -130 -280 ) ( 130 280 ) + RECT Via2 ( -95 -95 ) ( 95 95 ) + RECT Metal2 ( -100 -145 ) ( 100 145 ) ;
    - bus_via3 + RECT Metal4 ( -100 -145 ) ( 100 145 ) + RECT Via3 ( -95 -95 ) ( 95 95 ) + RECT Metal3 ( -130 -280 ) ( 130 280 ) ;
    - bus_via4 + RECT Metal5 ( -145 -210 ) ( 145 210 ) + RECT Via4 ( -95 -95 ) ( 95 95 ) + RECT Metal4 ( -100 -145 ) ( 100 145 ) ;
    - spine_via3 + RECT Metal4 ( -480 -480 ) ( 480 480 ) + RECT Via3 ( 145 145 ) ( 335 335 ) + RECT Via3 ( -335 145 ) ( -145 335 ) + RECT Via3 ( 145 -335 ) ( 335 -145 ) + RECT Via3 ( -335 -335 ) ( -145 -145 ) + RECT Metal3 ( -480 -480 ) ( 480 480 ) ;
END VIAS
COMPONENTS 7 ;
    - tap_0_0 opwor_tap_1 + FIXED ( 4800 6720 ) N ;
    - tap_0_3 opwor_tap_1 + FIXED ( 45120 6720 ) N ;
    - tap_1_0 opwor_tap_1 + FIXED ( 4800 14280 ) FS ;
    - tap_1_3 opwor_tap_1 + FIXED ( 45120 14280 ) FS ;
    - u_nor opwor_pseudo_nor8_1 + PLACED ( 31680 6720 ) N ;
    - u_or0 opwor_domino_or8_1 + PLACED ( 18240 14280 ) FS ;
    - u_or1 opwor_domino_or8_1 + PLACED ( 18240 6720 ) N ;
END COMPONENTS
PINS 10 ;
    - ANY_N + NET ANY_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 62940 2520 ) N ;
    - CK + NET CK + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -420 -210 ) ( 420 210 )
        + FIXED ( 420 2100 ) N ;
    - EN_N + NET EN_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -420 -210 ) ( 420 210 )
        + FIXED ( 420 5460 ) N ;
    - HCLR_N + NET HCLR_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -420 -210 ) ( 420 210 )
        + FIXED ( 420 3780 ) N ;
    - HIT0 + NET HIT0 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 25920 100 ) N ;
    - PCLK + NET PCLK + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -420 -210 ) ( 420 210 )
        + FIXED ( 420 1260 ) N ;
    - RD + NET RD + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -420 -210 ) ( 420 210 )
        + FIXED ( 420 2940 ) N ;
    - RST_N + NET RST_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -420 -210 ) ( 420 210 )
        + FIXED ( 420 4620 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal5 ( -63260 -630 ) ( 100 630 )
        + FIXED ( 63260 9240 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal5 ( -63260 -630 ) ( 100 630 )
        + FIXED ( 63260 11340 ) N ;
END PINS
NETS 8 ;
    - ANY_N ( PIN ANY_N ) ( u_nor Y ) + USE SIGNAL
      + ROUTED Metal2 ( 44640 2520 ) ( * 7980 )
      NEW Metal3 ( 44640 2520 ) ( 62880 * 0 )
      NEW Metal2 ( 44640 2520 ) Via2_YX
      NEW Metal1 ( 44640 7980 ) Via1_YY ;
    - CK ( PIN CK ) ( u_or1 CK ) ( u_or0 CK ) ( u_nor CK ) ( tap_1_3 CK ) ( tap_1_0 CK ) ( tap_0_3 CK ) ( tap_0_0 CK ) + USE SIGNAL ;
    - EN_N ( PIN EN_N ) ( u_or1 EN_N ) ( u_or0 EN_N ) ( u_nor EN_N ) ( tap_1_3 EN_N ) ( tap_1_0 EN_N ) ( tap_0_3 EN_N ) ( tap_0_0 EN_N ) + USE SIGNAL ;
    - HCLR_N ( PIN HCLR_N ) ( u_or1 HCLR_N ) ( u_or0 HCLR_N ) ( u_nor HCLR_N ) ( tap_1_3 HCLR_N ) ( tap_1_0 HCLR_N ) ( tap_0_3 HCLR_N ) ( tap_0_0 HCLR_N ) + USE SIGNAL ;
    - HIT0 ( PIN HIT0 ) ( u_or0 A0 ) + USE SIGNAL
      + ROUTED Metal2 ( 25920 100 ) ( * 18945 )
      NEW Metal1 ( 25920 18945 ) Via1_XY ;
    - PCLK ( PIN PCLK ) ( u_or1 PCLK ) ( u_or0 PCLK ) ( u_nor PCLK ) ( tap_1_3 PCLK ) ( tap_1_0 PCLK ) ( tap_0_3 PCLK ) ( tap_0_0 PCLK ) + USE SIGNAL ;
    - RD ( PIN RD ) ( u_or1 RD ) ( u_or0 RD ) ( u_nor RD ) ( tap_1_3 RD ) ( tap_1_0 RD ) ( tap_0_3 RD ) ( tap_0_0 RD ) + USE SIGNAL ;
    - RST_N ( PIN RST_N ) ( u_or1 RST_N ) ( u_or0 RST_N ) ( u_nor RST_N ) ( tap_1_3 RST_N ) ( tap_1_0 RST_N ) ( tap_0_3 RST_N ) ( tap_0_0 RST_N ) + USE SIGNAL ;
END NETS
END DESIGN
