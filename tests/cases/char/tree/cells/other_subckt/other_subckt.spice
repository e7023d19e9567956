.subckt other A B PCLK Y VDD VSS
.ends
