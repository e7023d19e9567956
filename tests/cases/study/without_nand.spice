* a netlist that lacks sg13g2_nand2_1
.subckt sg13g2_nor4_1 Y A B C D VDD VSS
.ends
