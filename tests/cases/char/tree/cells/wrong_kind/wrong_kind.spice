* wrong_kind
.subckt wrong_kind A B PCLK
+ Y VDD VSS
.ends wrong_kind
