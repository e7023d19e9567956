* Pseudo-NMOS NOR, EN_N low and A3 high, supply current
xdut 0 0 0 a3 0 0 0 0 y 0 0 0 0 0 0 vdd 0 opwor_pseudo_nor8_1
vsupply vdd 0 {vdd}
va3 a3 0 {vdd}
.op
.control
run
let drawn = -i(vsupply)
let level = v(y)
print drawn level
.endc
