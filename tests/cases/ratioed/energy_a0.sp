* opwor_pseudo_nor8_1 energy of A0 to Y against static power from operating points
xdut A0 LOW LOW LOW LOW LOW LOW LOW Y LOW LOW LOW LOW LOW EN_N VDD VSS opwor_pseudo_nor8_1
cload Y 0 2e-14
vvdd VDD 0 {vdd}
vvss VSS 0 0
vlow LOW 0 0
ven EN_N 0 0
va0 A0 0 pwl(0 {vdd} 1e-09 {vdd} 1.25e-09 0 3e-09 0 3.25e-09 {vdd})
.control
* static supply current with A0 high, then low
op
let high = -i(vvdd)
set high = $&high
alter va0 dc = 0
op
let low = -i(vvdd)
set low = $&low
* energy of each edge, static power split at the input's middle
tran 5e-12 5e-09
meas tran middle_fall when v(a0)=0.5*@vvdd[dc] fall=1
meas tran middle_rise when v(a0)=0.5*@vvdd[dc] rise=1
meas tran drawn_fall integ i(vvdd) from=5e-10 to=2.5e-09
meas tran drawn_rise integ i(vvdd) from=2.5e-09 to=5e-09
let vdd_volts = @vvdd[dc]
let high = $high
let low = $low
let rise_energy = -drawn_fall * vdd_volts - high * vdd_volts * (middle_fall - 5e-10) - low * vdd_volts * (2.5e-09 - middle_fall) - 2e-14 * vdd_volts * vdd_volts
let fall_energy = -drawn_rise * vdd_volts - low * vdd_volts * (middle_rise - 2.5e-09) - high * vdd_volts * (5e-09 - middle_rise)
let static_nw = high * vdd_volts * 1e9
print rise_energy fall_energy static_nw
.endc
