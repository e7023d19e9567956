* opwor_count_bit_1
.subckt opwor_count_bit_1 T SI Q TO PCLK CK RD HCLR_N RST_N EN_N VDD VSS

* local clocks
XP0 CKN CK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN0 CKN CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 CKP CKN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XN1 CKP CKN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1

* inverted toggle and read-out mode
XP2 TN T VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN2 TN T VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 RDN RD VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN3 RDN RD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* X = T xor Q: QN passes while T is high, Q while T is low
XN4 X T QN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 X TN QN VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN5 X TN Q VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP5 X T Q VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* D = SI while RD is high, X while RD is low
XN6 D RD SI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP6 D RDN SI VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN7 D RDN X VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP7 D RD X VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* DB = not (D and RST_N)
XP8 DB D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP9 DB RST_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN8 DB D N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN9 N1 RST_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* master: DB passes while CK is low
XN10 M CKN DB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 M CKP DB VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP11 MB M VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN11 MB M VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1

* master hold while CK is high: M = not (MB and RST_N)
XP12 P1 MB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP13 M CKN P1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP14 M RST_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN12 M CKP N2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN13 N2 MB N3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN14 N3 RST_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* slave: MB passes while CK is high
XN15 S CKP MB VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP15 S CKN MB VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* SB = not (S and RST_N)
XP16 SB S VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP17 SB RST_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN16 SB S N4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN17 N4 RST_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* slave hold while CK is low: S = not SB
XP18 P2 SB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP19 S CKP P2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN18 S CKN N5 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN19 N5 SB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* QN and the output Q
XP20 QN S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN20 QN S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP21 Q QN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN21 Q QN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* TO = T and Q = not (TN or QN)
XP22 P3 TN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP23 TO QN P3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN22 TO TN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN23 TO QN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
