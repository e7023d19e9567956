* opwor_pseudo_nor8_1 operating point, inputs [3] high, EN_N at 1
xdut A0 A1 A2 A3 A4 A5 A6 A7 Y LOW LOW LOW LOW LOW EN_N VDD VSS opwor_pseudo_nor8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
vlow LOW 0 0
ven EN_N 0 {1*vdd}
va0 A0 0 {0*vdd}
va1 A1 0 {0*vdd}
va2 A2 0 {0*vdd}
va3 A3 0 {1*vdd}
va4 A4 0 {0*vdd}
va5 A5 0 {0*vdd}
va6 A6 0 {0*vdd}
va7 A7 0 {0*vdd}
.control
op
let ratio_mv = v(xdut.ratio) * 1e3
let supply_na = -i(vvdd) * 1e9
print ratio_mv supply_na
.endc
