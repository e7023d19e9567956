* slews_low
.subckt slews_low A B PCLK
+ Y VDD VSS
.ends slews_low
