* stand-in driver
.subckt sg13g2_buf_1 X A VDD VSS
r1 A X 1k
.ends
