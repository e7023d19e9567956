# Opwor test block: two rows of four sites, cut down from a flow run of opwor_column_block
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN opwor_test_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 63360 24360 ) ;
ROW row_0 opwor_slice 4800 6720 N DO 4 BY 1 STEP 13440 0 ;
ROW row_1 opwor_slice 4800 14280 FS DO 4 BY 1 STEP 13440 0 ;
ROW double_0 opwor_slice2 4800 6720 N DO 4 BY 1 STEP 13440 0 ;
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
SPECIALNETS 8 ;
    - CK ( PIN CK ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 2100 ) ( 46705 2100 )
      NEW Metal3 0 + SHAPE STRIPE ( 46560 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 46560 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 46560 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 46560 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 46560 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 46560 1890 ) ( 46560 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 33120 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 33120 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 33120 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 33120 1890 ) ( 33120 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 19680 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 19680 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 19680 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 19680 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 19680 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 19680 1890 ) ( 19680 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 6240 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 6240 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 6240 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 6240 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 6240 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 6240 1890 ) ( 6240 21840 ) ;
    - EN_N ( PIN EN_N ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 5460 ) ( 48625 5460 )
      NEW Metal3 0 + SHAPE STRIPE ( 48480 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 48480 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 48480 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 48480 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 48480 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 48480 5250 ) ( 48480 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 35040 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 35040 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 35040 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 35040 5250 ) ( 35040 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 21600 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 21600 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 21600 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 21600 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 21600 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 21600 5250 ) ( 21600 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 8160 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 8160 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 8160 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 8160 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 8160 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 8160 5250 ) ( 8160 21840 ) ;
    - HCLR_N ( PIN HCLR_N ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 3780 ) ( 47665 3780 )
      NEW Metal3 0 + SHAPE STRIPE ( 47520 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 47520 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 47520 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 47520 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 47520 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 47520 3570 ) ( 47520 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 34080 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 34080 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 34080 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 34080 3570 ) ( 34080 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 20640 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 20640 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 20640 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 20640 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 20640 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 20640 3570 ) ( 20640 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 7200 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 7200 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 7200 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 7200 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 7200 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 7200 3570 ) ( 7200 21840 ) ;
    - PCLK ( PIN PCLK ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 1260 ) ( 46225 1260 )
      NEW Metal3 0 + SHAPE STRIPE ( 46080 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 46080 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 46080 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 46080 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 46080 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 46080 1050 ) ( 46080 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 32640 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 32640 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 32640 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 32640 1050 ) ( 32640 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 19200 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 19200 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 19200 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 19200 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 19200 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 19200 1050 ) ( 19200 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 5760 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 5760 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 5760 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 5760 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 5760 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 5760 1050 ) ( 5760 21840 ) ;
    - RD ( PIN RD ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 2940 ) ( 47185 2940 )
      NEW Metal3 0 + SHAPE STRIPE ( 47040 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 47040 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 47040 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 47040 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 47040 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 47040 2730 ) ( 47040 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 33600 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 33600 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 33600 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 33600 2730 ) ( 33600 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 20160 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 20160 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 20160 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 20160 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 20160 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 20160 2730 ) ( 20160 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 6720 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 6720 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 6720 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 6720 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 6720 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 6720 2730 ) ( 6720 21840 ) ;
    - RST_N ( PIN RST_N ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 4620 ) ( 48145 4620 )
      NEW Metal3 0 + SHAPE STRIPE ( 48000 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 48000 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 48000 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 48000 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 48000 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 48000 4410 ) ( 48000 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 34560 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 34560 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 34560 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 34560 4410 ) ( 34560 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 21120 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 21120 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 21120 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 21120 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 21120 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 21120 4410 ) ( 21120 21840 )
      NEW Metal3 0 + SHAPE STRIPE ( 7680 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 7680 10500 ) bus_via2
      NEW Metal3 0 + SHAPE STRIPE ( 7680 18060 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 7680 18060 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 7680 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 7680 4410 ) ( 7680 21840 ) ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal3 0 + SHAPE STRIPE ( 53280 18060 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 12960 18060 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 53280 10500 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 12960 10500 ) spine_via3
      + ROUTED Metal5 1260 + SHAPE STRIPE ( 0 9240 ) ( 63360 9240 )
      NEW Metal4 960 + SHAPE STRIPE ( 53280 6500 ) ( 53280 22060 )
      NEW Metal4 960 + SHAPE STRIPE ( 12960 6500 ) ( 12960 22060 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 14280 ) ( 58560 14280 )
      NEW Metal4 0 + SHAPE STRIPE ( 53280 9240 ) via4_5_960_1260_3_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 12960 9240 ) via4_5_960_1260_3_2_480_480 ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal3 0 + SHAPE STRIPE ( 54720 18060 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 14400 18060 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 54720 10500 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 14400 10500 ) spine_via3
      + ROUTED Metal5 1260 + SHAPE STRIPE ( 0 11340 ) ( 63360 11340 )
      NEW Metal4 960 + SHAPE STRIPE ( 54720 6500 ) ( 54720 22060 )
      NEW Metal4 960 + SHAPE STRIPE ( 14400 6500 ) ( 14400 22060 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 6720 ) ( 58560 6720 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 21840 ) ( 58560 21840 )
      NEW Metal4 0 + SHAPE STRIPE ( 54720 11340 ) via4_5_960_1260_3_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 14400 11340 ) via4_5_960_1260_3_2_480_480 ;
END SPECIALNETS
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
