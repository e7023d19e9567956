* slews_falling
.subckt slews_falling A B PCLK
+ Y VDD VSS
.ends slews_falling
