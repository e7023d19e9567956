* slews_single
.subckt slews_single A B PCLK
+ Y VDD VSS
.ends slews_single
