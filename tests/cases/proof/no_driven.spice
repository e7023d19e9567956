* no_driven
.subckt opwor_pseudo_nor8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS
X1 RATIO EN_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 RB RATIO VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X3 RB RBX VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
