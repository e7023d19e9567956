* loads_low
.subckt loads_low A B PCLK
+ Y VDD VSS
.ends loads_low
