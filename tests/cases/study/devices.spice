* devices of a made-up cell
.subckt fingers A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u m=2
X2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
X3 Y A VSS VSS sg13_hv_nmos w=9u l=0.45u
C0 Y VSS 1f
.ends
