* counter bit: SI moves back at a given time after the rise of CK, in shift mode
* The run deck sets vdd, data and clock (20% to 80% slews), load, stored and hold (s).
* stored = 0: the bit holds a 0, SI is high, and SI falls with its 50% point hold after CK's.
* stored = 1: the bit holds a 1, SI is low, and SI rises with its 50% point hold after CK's.
* A negative hold moves SI before the clock.

.param data_ramp={data/0.6}
.param clock_ramp={clock/0.6}
.param setup_ramp={0.1n/0.6}
.param clock_start=3.5n
.param clock_middle={clock_start + clock_ramp/2}
.param data_start={clock_middle + hold - data_ramp/2}
.param stop={clock_middle + max(hold, 0) + 2.5n}
.param level={vdd*(1 - stored)}

xdut T SI Q TO PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_count_bit_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 {load}
cload_to TO 0 {load}

* clear, SI high, a loading clock pulse only when a 1 is stored, then SI at the value to store
vrst_n RST_N 0 pwl(0 0 0.5n 0 0.667n {vdd})
vrd RD 0 {vdd}
vt T 0 0
vsi SI 0 pwl(0 0 0.8n 0 {0.8n + setup_ramp} {vdd} 2.3n {vdd} {2.3n + setup_ramp} {level}
+ {data_start} {level} {data_start + data_ramp} {vdd*stored})
vck CK 0 pwl(0 0 1.5n 0 {1.5n + setup_ramp} {vdd*stored} 2.1n {vdd*stored} {2.1n + setup_ramp} 0
+ {clock_start} 0 {clock_start + clock_ramp} {vdd})
vpclk PCLK 0 0
vhclr_n HCLR_N 0 0
ven_n EN_N 0 0

.option method=gear reltol=1e-4
.tran 1p {stop + 20p} 0 1p

.meas tran clock_middle when v(ck)={vdd/2} rise=1 td={clock_start - 0.1n}
.meas tran data_middle when v(si)={vdd/2} cross=LAST
.meas tran q_before find v(q) at={clock_start}
.meas tran q_cross when v(q)={vdd/2} cross=1 td={clock_start}
.meas tran q_end find v(q) at={stop}
