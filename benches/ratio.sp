* Pseudo-NMOS NOR low level of RATIO, one input high at a time

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y LOW LOW LOW LOW LOW EN_N VDD VSS opwor_pseudo_nor8_1

* supplies, enable and idle bus ports
vvdd VDD 0 {vdd}
vvss VSS 0 0
vlow LOW 0 0
ven EN_N 0 0

* inputs, all low to start
va0 A0 0 0
va1 A1 0 0
va2 A2 0 0
va3 A3 0 0
va4 A4 0 0
va5 A5 0 0
va6 A6 0 0
va7 A7 0 0

* pass the supply to the control block
.csparam supply={vdd}

.control
foreach input 0 1 2 3 4 5 6 7
  alter va$input dc = supply
  op
  let low_a$input = v(xdut.ratio)
  print low_a$input
  alter va$input dc = 0
end
.endc

.end
