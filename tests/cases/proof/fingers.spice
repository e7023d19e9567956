* fingers
.subckt opwor_pseudo_nor8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS
X1 RATIO EN_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 RB RATIO VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=0.5u l=0.13u pre_layout=0
X3 VSS RATIO RB VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=0.5u l=0.13u pre_layout=0
X4 RB RATIO VSS VSS sg13_lv_nmos w=1u l=130n m=2
X5 RB RATIO VDD VDD sg13_lv_pmos w=1.5u l=0.13u
Cw0 RATIO RB 1e-16
.ends
