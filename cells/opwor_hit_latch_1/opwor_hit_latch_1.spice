* opwor_hit_latch_1
.subckt opwor_hit_latch_1 HIT Q PCLK CK RD HCLR_N RST_N EN_N VDD VSS

* set and clear: QB = not ((HIT or QI) and HCLR_N)
XP0 S1 HIT VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP1 QB QI S1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP2 QB HCLR_N VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN0 QB HIT S2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 QB QI S2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN2 S2 HCLR_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* feedback inverter
XP3 QI QB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN3 QI QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* output inverter
XP4 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
