* domino OR: A0 to Y rise after a full precharge
* The run deck sets vdd, slew (20% to 80% of the inputs) and load.

.param ramp={slew/0.6}
.param clock=1n
.param data={clock + 0.1n + 0.5n}

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_domino_or8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Y 0 {load}

* precharge, clock up in 100 ps, then A0 up once
vpclk PCLK 0 pwl(0 0 {clock} 0 {clock + 0.1n} {vdd})
va0 A0 0 pwl(0 0 {data} 0 {data + ramp} {vdd})

* other inputs held low
va1 A1 0 0
va2 A2 0 0
va3 A3 0 0
va4 A4 0 0
va5 A5 0 0
va6 A6 0 0
va7 A7 0 0
vck CK 0 0
vrd RD 0 0
vhclr_n HCLR_N 0 0
vrst_n RST_N 0 0
ven_n EN_N 0 0

.tran 0.5p {data + 1.4n} 0 0.5p

.meas tran delay trig v(a0) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran low when v(y)={0.2*vdd} rise=1
.meas tran high when v(y)={0.8*vdd} rise=1
.meas tran transition param='high-low'
