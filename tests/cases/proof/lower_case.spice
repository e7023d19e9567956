* lower_case
.SUBCKT OPWOR_PSEUDO_NOR8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS
x9 rb ratio vss vss SG13_LV_NMOS W=1U L=0.13U
+ pre_layout=0
.ends
