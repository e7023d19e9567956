* reads_non_port
.subckt reads_non_port A B PCLK
+ Y VDD VSS
.ends reads_non_port
