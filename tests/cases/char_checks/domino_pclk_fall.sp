* domino OR: PCLK to Y fall with the inputs held in one side state
* The run deck sets vdd, slew (20% to 80% of PCLK), load and side_a0 to side_a7 (0 or 1).

.param ramp={slew/0.6}
.param clock=1n
.param release={clock + ramp + 1n}

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_domino_or8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Y 0 {load}

* evaluate for 1 ns, then precharge again
vpclk PCLK 0 pwl(0 0 {clock} 0 {clock + ramp} {vdd} {release} {vdd} {release + ramp} 0)

* side state
va0 A0 0 {side_a0*vdd}
va1 A1 0 {side_a1*vdd}
va2 A2 0 {side_a2*vdd}
va3 A3 0 {side_a3*vdd}
va4 A4 0 {side_a4*vdd}
va5 A5 0 {side_a5*vdd}
va6 A6 0 {side_a6*vdd}
va7 A7 0 {side_a7*vdd}
vck CK 0 0
vrd RD 0 0
vhclr_n HCLR_N 0 0
vrst_n RST_N 0 0
ven_n EN_N 0 0

.tran 0.5p {release + ramp + 1n} 0 0.5p

.meas tran delay trig v(pclk) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran high when v(y)={0.8*vdd} fall=1
.meas tran low when v(y)={0.2*vdd} fall=1
.meas tran transition param='low-high'
