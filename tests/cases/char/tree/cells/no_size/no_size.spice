* no_size
.subckt no_size A B PCLK
+ Y VDD VSS
.ends no_size
