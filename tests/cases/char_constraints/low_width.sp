* domino OR: PCLK low pulse after A0 discharged X, with A0 falling near the next rise
* The run deck sets vdd, clock (20% to 80% slew of PCLK), load, width (PCLK low, 50% to 50%) and setup (A0's fall before PCLK's next 50% rise).
* A0 moves with a 0.1 ns slew.

.param clock_ramp={clock/0.6}
.param hit_ramp={0.1n/0.6}
.param rise_end={1n + clock_ramp}
.param hit_start={rise_end + 0.3n}
.param clock_fall={hit_start + hit_ramp + 1n}
.param clock_middle={clock_fall + clock_ramp/2 + width}
.param hit_fall={clock_middle - setup - hit_ramp/2}
.param stop={clock_middle + 2n}

* turn point of a pulse shorter than the ramp, at the same slope both ways
.param bottom={max((1 - width/clock_ramp)/2, 0)}
.param turn={clock_fall + (1 - bottom)*clock_ramp}

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_domino_or8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Y 0 {load}

* evaluate, then the low pulse
.if (width < clock_ramp)
vpclk PCLK 0 pwl(0 0 1n 0 {rise_end} {vdd} {clock_fall} {vdd} {turn} {bottom*vdd} {2*turn - clock_fall} {vdd})
.else
vpclk PCLK 0 pwl(0 0 1n 0 {rise_end} {vdd} {clock_fall} {vdd} {clock_fall + clock_ramp} 0
+ {clock_fall + width} 0 {clock_fall + width + clock_ramp} {vdd})
.endif

* A0 up in evaluate, down near the next rise
va0 A0 0 pwl(0 0 {hit_start} 0 {hit_start + hit_ramp} {vdd} {hit_fall} {vdd} {hit_fall + hit_ramp} 0)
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

.option method=gear reltol=1e-4
.tran 1p {stop} 0 2p

.meas tran clock_down when v(pclk)={vdd/2} fall=1
.meas tran clock_up when v(pclk)={vdd/2} rise=2
.meas tran low_width param='clock_up - clock_down'
.meas tran hit_half when v(a0)={vdd/2} fall=1
.meas tran hit_lead param='clock_up - hit_half'
.meas tran x_low min v(xdut.x) from={clock_fall} to={clock_middle}
.meas tran x_at_rise find v(xdut.x) when v(pclk)={vdd/2} rise=2
.meas tran y_at_rise find v(y) when v(pclk)={vdd/2} rise=2
.meas tran y_end find v(y) at={stop - 1p}
.meas tran y_last_fall when v(y)={0.1*vdd} fall=last
