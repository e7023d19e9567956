* opwor_domino_or8_1
.subckt opwor_domino_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS

* precharge, two fingers, and keeper
XP0 X PCLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP3 X PCLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP1 X Y VDD VDD sg13_lv_pmos w=0.3u l=0.40u ng=1 m=1

* evaluate tree
XN0 X A0 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN1 X A1 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN2 X A2 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN3 X A3 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN4 X A4 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN5 X A5 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN6 X A6 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN7 X A7 F VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1

* foot
XN8 F PCLK VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1

* output inverter, two fingers
XP2 Y X VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
XP4 Y X VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
XN9 Y X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN10 Y X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
