* loads_high
.subckt loads_high A B PCLK
+ Y VDD VSS
.ends loads_high
