* opwor_pseudo_nor8_1 supply power with A0 at 1 and EN_N at 0
xdut A0 LOW LOW LOW LOW LOW LOW LOW Y LOW LOW LOW LOW LOW EN_N VDD VSS opwor_pseudo_nor8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
vlow LOW 0 0
va0 A0 0 {1*vdd}
ven EN_N 0 {0*vdd}
.control
op
let power_nw = -(i(vvdd) * v(vdd) + i(va0) * v(a0) + i(ven) * v(en_n)) * 1e9
print power_nw
.endc
