.subckt no_vss A B PCLK Y VDD
.ends
