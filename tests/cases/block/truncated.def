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
