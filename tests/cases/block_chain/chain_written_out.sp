* Column chain written out with its loads as numbers: HIT48 through u_or6 and u_nor to ANY_N
* The run deck sets vdd and includes both extracted cells.

.param slew=0.1n
.param ramp={slew/0.6}
.param clock=1n
.param hit={clock + ramp + 0.5n}

* wire totals of chain.spef, summed from its *CAP entries in fF
* any6: 0.702759 + 1.16987 + 1.87262 + 0.272338 + 3.01123 + 1.94411 + 0.207845 + 5.03947 = 14.2202
* ANY_N: 1.68461 + 0.300586 + 1.98519 + 6.2702 + 4.07755 + 0.167159 = 14.4853, with 20 of load 34.4853
cany6 any6 0 14.2202f
cany_n ANY_N 0 34.4853f

* A0 of the domino and A6 of the NOR on the path, every other pin at ground
xu_or6 HIT48 0 0 0 0 0 0 0 any6 PCLK 0 0 0 0 0 VDD VSS opwor_domino_or8_1
xu_nor 0 0 0 0 0 0 any6 0 ANY_N PCLK 0 0 0 0 0 VDD VSS opwor_pseudo_nor8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0

* precharge for 1 ns, clock up, then the hit 0.5 ns later
vpclk PCLK 0 pwl(0 0 {clock} 0 {clock + ramp} {vdd})
vhit HIT48 0 pwl(0 0 {hit} 0 {hit + ramp} {vdd})

.option method=gear reltol=1e-4
.tran 5p {hit + 2.5n} 0 5p

.meas tran delay trig v(HIT48) val={vdd/2} rise=1 targ v(ANY_N) val={vdd/2} fall=1
.meas tran y_delay trig v(HIT48) val={vdd/2} rise=1 targ v(any6) val={vdd/2} rise=1
