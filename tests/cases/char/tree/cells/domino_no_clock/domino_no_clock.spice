* domino_no_clock
.subckt domino_no_clock A B PCLK
+ Y VDD VSS
.ends domino_no_clock
