* good_domino
.subckt good_domino A B PCLK
+ Y VDD VSS
.ends good_domino
