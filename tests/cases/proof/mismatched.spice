* mismatched
.subckt opwor_pseudo_nor8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS
X1 RB RATIO VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 RC RATIO VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
