* Domino OR hold with the clock stopped in evaluate

.param pre=5n tr=100p hold=50u
.param stop={pre+tr+hold}

xdut LOW LOW LOW LOW LOW LOW LOW LOW Y PCLK LOW LOW LOW LOW LOW VDD VSS opwor_domino_or8_1
cload Y 0 20f

* supplies and idle inputs
vvdd VDD 0 {vdd}
vvss VSS 0 0
vlow LOW 0 0

* precharge, then hold PCLK high
vpclk PCLK 0 pwl(0 0 {pre} 0 {pre+tr} {vdd})

.tran 10p {stop} 0 10n

* watch X and Y from the edge
* A window past the end of the run measures 0 V without an error, which would pass y_max_pct, so both end on the last point.
.meas tran x_min min v(xdut.x) from={pre} to={stop}
.meas tran y_max max v(Y) from={pre} to={stop}

* scale to the supply
.meas tran node_min_pct param='100*x_min/vdd'
.meas tran y_max_pct param='100*y_max/vdd'

.end
