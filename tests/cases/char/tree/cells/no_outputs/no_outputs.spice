* no_outputs
.subckt no_outputs A B PCLK
+ Y VDD VSS
.ends no_outputs
