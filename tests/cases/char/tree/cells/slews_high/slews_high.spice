* slews_high
.subckt slews_high A B PCLK
+ Y VDD VSS
.ends slews_high
