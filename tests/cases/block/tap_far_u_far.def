# Opwor test block: one row of six sites with taps on the first and last, for the tap distance.
# Metal2 tracks every 5 nm, so a slice moved off its site keeps its buses on tracks.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN opwor_test_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 90240 16800 ) ;
ROW row_0 opwor_slice 4800 6720 N DO 6 BY 1 STEP 13440 0 ;
TRACKS X 0 DO 18049 STEP 5 LAYER Metal2 ;
TRACKS Y 480 DO 34 STEP 480 LAYER Metal2 ;
VIAS 4 ;
    - bus_via2 + RECT Metal3 ( -130 -280 ) ( 130 280 ) + RECT Via2 ( -95 -95 ) ( 95 95 ) + RECT Metal2 ( -100 -145 ) ( 100 145 ) ;
    - bus_via3 + RECT Metal4 ( -100 -145 ) ( 100 145 ) + RECT Via3 ( -95 -95 ) ( 95 95 ) + RECT Metal3 ( -130 -280 ) ( 130 280 ) ;
    - bus_via4 + RECT Metal5 ( -145 -210 ) ( 145 210 ) + RECT Via4 ( -95 -95 ) ( 95 95 ) + RECT Metal4 ( -100 -145 ) ( 100 145 ) ;
    - spine_via3 + RECT Metal4 ( -480 -480 ) ( 480 480 ) + RECT Via3 ( 145 145 ) ( 335 335 ) + RECT Via3 ( -335 145 ) ( -145 335 ) + RECT Via3 ( 145 -335 ) ( 335 -145 ) + RECT Via3 ( -335 -335 ) ( -145 -145 ) + RECT Metal3 ( -480 -480 ) ( 480 480 ) ;
END VIAS
COMPONENTS 4 ;
    - tap_0_0 opwor_tap_1 + FIXED ( 4800 6720 ) N ;
    - tap_0_5 opwor_tap_1 + FIXED ( 72000 6720 ) N ;
    - u_far opwor_domino_or8_1 + PLACED ( 24805 6720 ) N ;
    - u_near opwor_pseudo_nor8_1 + PLACED ( 58560 6720 ) N ;
END COMPONENTS
PINS 8 ;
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
        + LAYER Metal4 ( -480 -100 ) ( 480 100 )
        + FIXED ( 12960 16700 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal4 ( -480 -100 ) ( 480 100 )
        + FIXED ( 14400 16700 ) N ;
END PINS
SPECIALNETS 8 ;
    - CK ( PIN CK ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 2100 ) ( 73585 2100 )
      NEW Metal3 0 + SHAPE STRIPE ( 73440 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 73440 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 73440 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 73440 1890 ) ( 73440 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 60000 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 60000 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 60000 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 60000 1890 ) ( 60000 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 26245 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 26245 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 26245 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 26245 1890 ) ( 26245 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 6240 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 6240 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 6240 2100 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 6240 1890 ) ( 6240 14280 ) ;
    - EN_N ( PIN EN_N ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 5460 ) ( 75505 5460 )
      NEW Metal3 0 + SHAPE STRIPE ( 75360 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 75360 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 75360 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 75360 5250 ) ( 75360 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 61920 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 61920 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 61920 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 61920 5250 ) ( 61920 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 28165 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 28165 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 28165 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 28165 5250 ) ( 28165 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 8160 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 8160 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 8160 5460 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 8160 5250 ) ( 8160 14280 ) ;
    - HCLR_N ( PIN HCLR_N ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 3780 ) ( 74545 3780 )
      NEW Metal3 0 + SHAPE STRIPE ( 74400 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 74400 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 74400 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 74400 3570 ) ( 74400 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 60960 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 60960 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 60960 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 60960 3570 ) ( 60960 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 27205 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 27205 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 27205 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 27205 3570 ) ( 27205 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 7200 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 7200 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 7200 3780 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 7200 3570 ) ( 7200 14280 ) ;
    - PCLK ( PIN PCLK ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 1260 ) ( 73105 1260 )
      NEW Metal3 0 + SHAPE STRIPE ( 72960 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 72960 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 72960 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 72960 1050 ) ( 72960 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 59520 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 59520 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 59520 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 59520 1050 ) ( 59520 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 25765 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 25765 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 25765 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 25765 1050 ) ( 25765 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 5760 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 5760 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 5760 1260 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 5760 1050 ) ( 5760 14280 ) ;
    - RD ( PIN RD ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 2940 ) ( 74065 2940 )
      NEW Metal3 0 + SHAPE STRIPE ( 73920 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 73920 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 73920 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 73920 2730 ) ( 73920 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 60480 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 60480 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 60480 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 60480 2730 ) ( 60480 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 26725 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 26725 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 26725 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 26725 2730 ) ( 26725 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 6720 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 6720 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 6720 2940 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 6720 2730 ) ( 6720 14280 ) ;
    - RST_N ( PIN RST_N ) + USE SIGNAL
      + ROUTED Metal5 420 + SHAPE STRIPE ( 0 4620 ) ( 75025 4620 )
      NEW Metal3 0 + SHAPE STRIPE ( 74880 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 74880 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 74880 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 74880 4410 ) ( 74880 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 61440 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 61440 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 61440 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 61440 4410 ) ( 61440 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 27685 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 27685 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 27685 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 27685 4410 ) ( 27685 14280 )
      NEW Metal3 0 + SHAPE STRIPE ( 7680 10500 ) bus_via3
      NEW Metal2 0 + SHAPE STRIPE ( 7680 10500 ) bus_via2
      NEW Metal4 0 + SHAPE STRIPE ( 7680 4620 ) bus_via4
      NEW Metal4 200 + SHAPE STRIPE ( 7680 4410 ) ( 7680 14280 ) ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal3 0 + SHAPE STRIPE ( 80160 10500 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 12960 10500 ) spine_via3
      NEW Metal4 960 + SHAPE STRIPE ( 80160 6500 ) ( 80160 16800 )
      NEW Metal4 960 + SHAPE STRIPE ( 12960 6500 ) ( 12960 16800 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 14280 ) ( 85440 14280 ) ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal3 0 + SHAPE STRIPE ( 81600 10500 ) spine_via3
      NEW Metal3 0 + SHAPE STRIPE ( 14400 10500 ) spine_via3
      NEW Metal4 960 + SHAPE STRIPE ( 81600 6500 ) ( 81600 16800 )
      NEW Metal4 960 + SHAPE STRIPE ( 14400 6500 ) ( 14400 16800 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 6720 ) ( 85440 6720 ) ;
END SPECIALNETS
NETS 6 ;
    - CK ( PIN CK ) ( u_near CK ) ( u_far CK ) ( tap_0_5 CK ) ( tap_0_0 CK ) + USE SIGNAL ;
    - EN_N ( PIN EN_N ) ( u_near EN_N ) ( u_far EN_N ) ( tap_0_5 EN_N ) ( tap_0_0 EN_N ) + USE SIGNAL ;
    - HCLR_N ( PIN HCLR_N ) ( u_near HCLR_N ) ( u_far HCLR_N ) ( tap_0_5 HCLR_N ) ( tap_0_0 HCLR_N ) + USE SIGNAL ;
    - PCLK ( PIN PCLK ) ( u_near PCLK ) ( u_far PCLK ) ( tap_0_5 PCLK ) ( tap_0_0 PCLK ) + USE SIGNAL ;
    - RD ( PIN RD ) ( u_near RD ) ( u_far RD ) ( tap_0_5 RD ) ( tap_0_0 RD ) + USE SIGNAL ;
    - RST_N ( PIN RST_N ) ( u_near RST_N ) ( u_far RST_N ) ( tap_0_5 RST_N ) ( tap_0_0 RST_N ) + USE SIGNAL ;
END NETS
END DESIGN
