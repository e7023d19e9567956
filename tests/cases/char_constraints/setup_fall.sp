* domino OR: inputs high through the precharge fall near the rise of PCLK
* The run deck sets vdd, data and clock (20% to 80% slews), load, setup, and fall_a0 to fall_a7 (1 falls, 0 stays low).

.param data_ramp={data/0.6}
.param clock_ramp={clock/0.6}
.param clock_start={1n + data_ramp + max(setup, 0)}
.param clock_middle={clock_start + clock_ramp/2}
.param fall_start={clock_middle - setup - data_ramp/2}
.param stop={clock_middle + 2n}

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_domino_or8_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Y 0 {load}

* clock up once after the precharge
vpclk PCLK 0 pwl(0 0 {clock_start} 0 {clock_start + clock_ramp} {vdd})

* inputs that fall
va0 A0 0 pwl(0 {fall_a0*vdd} {fall_start} {fall_a0*vdd} {fall_start + data_ramp} 0)
va1 A1 0 pwl(0 {fall_a1*vdd} {fall_start} {fall_a1*vdd} {fall_start + data_ramp} 0)
va2 A2 0 pwl(0 {fall_a2*vdd} {fall_start} {fall_a2*vdd} {fall_start + data_ramp} 0)
va3 A3 0 pwl(0 {fall_a3*vdd} {fall_start} {fall_a3*vdd} {fall_start + data_ramp} 0)
va4 A4 0 pwl(0 {fall_a4*vdd} {fall_start} {fall_a4*vdd} {fall_start + data_ramp} 0)
va5 A5 0 pwl(0 {fall_a5*vdd} {fall_start} {fall_a5*vdd} {fall_start + data_ramp} 0)
va6 A6 0 pwl(0 {fall_a6*vdd} {fall_start} {fall_a6*vdd} {fall_start + data_ramp} 0)
va7 A7 0 pwl(0 {fall_a7*vdd} {fall_start} {fall_a7*vdd} {fall_start + data_ramp} 0)
vck CK 0 0
vrd RD 0 0
vhclr_n HCLR_N 0 0
vrst_n RST_N 0 0
ven_n EN_N 0 0

.option method=gear reltol=1e-4
.tran 1p {stop} 0 2p

.meas tran clock_rise when v(pclk)={vdd/2} rise=1
.meas tran input_fall when v(a0)={vdd/2} fall=1
.meas tran lead param='clock_rise - input_fall'
.meas tran y_peak max v(y) from={clock_middle} to={stop}
.meas tran x_low min v(xdut.x) from={clock_middle} to={stop}
