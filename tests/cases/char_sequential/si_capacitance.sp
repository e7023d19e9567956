* counter bit: SI up and down in shift mode with the clock low, as a chain's Q drives it
* The run deck sets vdd and slew (20% to 80%). Charge over swing is read from SI's source.

.param ramp={slew/0.6}
.param up=2n
.param down=4n
.param stop=6n

xdut T SI Q TO PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_count_bit_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 1f
cload_to TO 0 1f

* clear, then RST_N and RD high, T and CK low, and SI up and down
vrst_n RST_N 0 pwl(0 0 0.5n 0 0.667n {vdd})
vrd RD 0 {vdd}
vt T 0 0
vck CK 0 0
vsi SI 0 pwl(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
vpclk PCLK 0 0
vhclr_n HCLR_N 0 0
ven_n EN_N 0 0

.option method=gear reltol=1e-4
.tran 5p {stop} 0 5p

* current into the source's plus node, so the charge that SI delivers is its negative
.meas tran charge_rise integ i(vsi) from={up - 0.2n} to={down - 0.2n}
.meas tran charge_fall integ i(vsi) from={down - 0.2n} to={stop - 0.05n}
.meas tran q_end find v(q) at={stop - 0.05n}
