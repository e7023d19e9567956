* good_nand
.subckt good_nand A B PCLK
+ Y VDD VSS
.ends good_nand
