* synthetic domino OR: switched precharge, RC leak, Y as VDD less the node
.subckt opwor_domino_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS
sprecharge X VDD VDD PCLK precharge
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e15
cnode X VSS 1e-12
rleak X VSS 5.009e+08
by Y VSS v = v(VDD) - v(X) + (time < 2.5e-09 ? v(VDD) : 0)
.ends opwor_domino_or8_1
