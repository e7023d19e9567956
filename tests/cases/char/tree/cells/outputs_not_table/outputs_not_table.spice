* outputs_not_table
.subckt outputs_not_table A B PCLK
+ Y VDD VSS
.ends outputs_not_table
