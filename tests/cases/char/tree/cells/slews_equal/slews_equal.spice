* slews_equal
.subckt slews_equal A B PCLK
+ Y VDD VSS
.ends slews_equal
