* hit latch: HIT rises at a swept delay after HCLR_N rises, from a cleared latch
* The run deck sets vdd, data and clock (20% to 80% slews of HIT and of HCLR_N's rise), load, centre, count
* and spacing (delays in s). Run k has HIT's 50% rise centre + (k - count/2) * spacing after HCLR_N's 50% rise,
* and the last run 2 ns after it.

.param data_ramp={data/0.6}
.param clock_ramp={clock/0.6}
.param lag=0
.param release=3n
.param hit_rise={release + lag - data_ramp/2}

xdut HIT Q PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_hit_latch_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 {load}

* cleared, then HIT rises near the end of the clear
vhit HIT 0 pwl(0 0 {hit_rise} 0 {hit_rise + data_ramp} {vdd})
vhclr_n HCLR_N 0 pwl(0 0 {release - clock_ramp/2} 0 {release + clock_ramp/2} {vdd})
vpclk PCLK 0 0
vck CK 0 0
vrd RD 0 0
vrst_n RST_N 0 0
ven_n EN_N 0 0

* the sweep's settings, read back as node voltages
vcentre sweep_centre 0 {centre}
vcount sweep_count 0 {count}
vspacing sweep_spacing 0 {spacing}

.option method=gear reltol=1e-4

.control
op
let centre = v(sweep_centre)
let count = v(sweep_count)
let spacing = v(sweep_spacing)
set centre = "$&centre"
set count = "$&count"
set spacing = "$&spacing"
destroy all
let index = 0
while index <= $count
  let lag = $centre + (index - $count / 2) * $spacing
  if index = $count
    let lag = 2e-9
  end
  alterparam lag = $&lag
  reset
  tran 2p 7n 0 5p
  wrdata clear_rise{$&index}.txt v(hclr_n) v(hit) v(q)
  echo "point $&index $&lag"
  destroy all
  let index = index + 1
end
quit
.endc
