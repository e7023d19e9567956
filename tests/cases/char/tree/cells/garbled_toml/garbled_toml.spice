* garbled_toml
.subckt garbled_toml A B PCLK
+ Y VDD VSS
.ends garbled_toml
