* sg13g2_nand2_1 with its inputs first
.subckt sg13g2_nand2_1 A B Y VDD VSS
.ends
