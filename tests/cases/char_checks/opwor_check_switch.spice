* switch buffer: Y to VDD through a switch when A is high, to VSS when A is low
.subckt opwor_check_switch A Y VDD VSS
spullup Y VDD A VSS half
spulldown Y VSS VDD A half
.model half sw vt=0.6 vh=0 ron=4000 roff=1e12
cinternal Y VSS 1e-14
.ends opwor_check_switch
