* output_not_port
.subckt output_not_port A B PCLK
+ Y VDD VSS
.ends output_not_port
