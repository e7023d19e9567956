* function_not_text
.subckt function_not_text A B PCLK
+ Y VDD VSS
.ends function_not_text
