* counter bit: CK rises once with the side state settled for 2 ns, and Q rises from a stored 0
* The run deck sets vdd, slew (CK, 20% to 80%), load, and the side levels rd, si and t (0 or 1).

.param ramp={slew/0.6}
.param clock_start=3n
.param stop={clock_start + ramp + 2n}

xdut T SI Q TO PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_count_bit_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 {load}
cload_to TO 0 {load}

* clear with the side state already applied, then one clock edge
vrst_n RST_N 0 pwl(0 0 0.5n 0 0.667n {vdd})
vrd RD 0 {vdd*rd}
vsi SI 0 {vdd*si}
vt T 0 {vdd*t}
vck CK 0 pwl(0 0 {clock_start} 0 {clock_start + ramp} {vdd})
vpclk PCLK 0 0
vhclr_n HCLR_N 0 0
ven_n EN_N 0 0

.option method=gear reltol=1e-4
.tran 1p {stop} 0 1p

.meas tran q_before find v(q) at={clock_start}
.meas tran clock_middle when v(ck)={vdd/2} rise=1
.meas tran q_middle when v(q)={vdd/2} rise=1 td={clock_start}
.meas tran q_low when v(q)={0.2*vdd} rise=1 td={clock_start}
.meas tran q_high when v(q)={0.8*vdd} rise=1 td={clock_start}
.meas tran q_end find v(q) at={stop - 0.05n}
