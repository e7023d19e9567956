* boolean_slew
.subckt boolean_slew A B PCLK
+ Y VDD VSS
.ends boolean_slew
