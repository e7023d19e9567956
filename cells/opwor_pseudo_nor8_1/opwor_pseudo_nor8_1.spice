* opwor_pseudo_nor8_1
.subckt opwor_pseudo_nor8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS

* pull-up, on while EN_N is low
XP0 RATIO EN_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* pull-downs
XN0 RATIO A0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN1 RATIO A1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN2 RATIO A2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN3 RATIO A3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN4 RATIO A4 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN5 RATIO A5 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN6 RATIO A6 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XN7 RATIO A7 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1

* disable, holds RATIO low while EN_N is high
XN8 RATIO EN_N VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1

* buffer to full swing
XP1 RB RATIO VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XN9 RB RATIO VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XP2 Y RB VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=1 m=1
XN10 Y RB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
.ends
