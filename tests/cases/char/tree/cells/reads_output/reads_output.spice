* reads_output
.subckt reads_output A B PCLK
+ Y VDD VSS
.ends reads_output
