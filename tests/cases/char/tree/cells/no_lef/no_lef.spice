* no_lef
.subckt no_lef A B PCLK
+ Y VDD VSS
.ends no_lef
