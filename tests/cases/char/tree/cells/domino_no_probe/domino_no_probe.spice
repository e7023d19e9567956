* domino_no_probe
.subckt domino_no_probe A B PCLK
+ Y VDD VSS
.ends domino_no_probe
