* garbled_function
.subckt garbled_function A B PCLK
+ Y VDD VSS
.ends garbled_function
