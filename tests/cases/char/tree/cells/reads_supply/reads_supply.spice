* reads_supply
.subckt reads_supply A B PCLK
+ Y VDD VSS
.ends reads_supply
