* hit latch: HIT sets the latch and stays high, then HCLR_N falls and clears it
* The run deck sets vdd, slew (HCLR_N, 20% to 80%), load, and held: 1 keeps HIT high from the set to
* the clear, 0 pulses HIT for the set and raises it again 1 ns before the clear.

.param ramp={slew/0.6}
.param setup_ramp={0.1n/0.6}
.param clear_start=3n
.param stop={clear_start + ramp + 2n}
.param gap={vdd*held}

xdut HIT Q PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_hit_latch_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 {load}

vhclr_n HCLR_N 0 pwl(0 0 0.3n 0 {0.3n + setup_ramp} {vdd} {clear_start} {vdd} {clear_start + ramp} 0)
vhit HIT 0 pwl(0 0 1n 0 {1n + setup_ramp} {vdd} 1.6n {vdd} {1.6n + setup_ramp} {gap} 2n {gap}
+ {2n + setup_ramp} {vdd})
vpclk PCLK 0 0
vck CK 0 0
vrd RD 0 0
vrst_n RST_N 0 0
ven_n EN_N 0 0

.option method=gear reltol=1e-4
.tran 1p {stop} 0 1p

.meas tran q_before find v(q) at={clear_start}
.meas tran clear_middle when v(hclr_n)={vdd/2} fall=1 td={clear_start - 0.1n}
.meas tran q_middle when v(q)={vdd/2} fall=1 td={clear_start}
.meas tran q_high when v(q)={0.8*vdd} fall=1 td={clear_start}
.meas tran q_low when v(q)={0.2*vdd} fall=1 td={clear_start}
.meas tran q_end find v(q) at={stop - 0.05n}
