* domino_clock_unread
.subckt domino_clock_unread A B PCLK
+ Y VDD VSS
.ends domino_clock_unread
