* domino OR operating point, every port driven
* The run deck sets vdd, the level of each input, and guess, the expected level of X.

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_domino_or8_1

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* inputs
va0 A0 0 {a0}
va1 A1 0 {a1}
va2 A2 0 {a2}
va3 A3 0 {a3}
va4 A4 0 {a4}
va5 A5 0 {a5}
va6 A6 0 {a6}
va7 A7 0 {a7}
vpclk PCLK 0 {pclk}
vck CK 0 0
vrd RD 0 0
vhclr_n HCLR_N 0 0
vrst_n RST_N 0 0
ven_n EN_N 0 0

* Start from the expected level of X, because the keeper alone holds it when PCLK is high.
.nodeset v(xdut.x)={guess}

.control
op
print i(vvdd) i(vvss) i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) i(va7) i(vpclk) i(vck) i(vrd) i(vhclr_n) i(vrst_n) i(ven_n)
print v(y) v(xdut.x)
quit
.endc
