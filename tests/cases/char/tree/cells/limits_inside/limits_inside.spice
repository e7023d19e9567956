* limits_inside
.subckt limits_inside A B PCLK
+ Y VDD VSS
.ends limits_inside
