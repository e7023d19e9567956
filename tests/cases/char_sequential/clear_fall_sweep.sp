* hit latch: HIT falls at a swept lead before HCLR_N rises, after a clear that began with HIT high
* The run deck sets vdd, data and clock (20% to 80% slews of HIT and of HCLR_N's rise), load, centre, count
* and spacing (leads in s). Run k has HIT's 50% fall centre + (k - count/2) * spacing before HCLR_N's 50% rise.

.param data_ramp={data/0.6}
.param clock_ramp={clock/0.6}
.param lead=0
.param release=4n
.param hit_fall={release - lead - data_ramp/2}

xdut HIT Q PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_hit_latch_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 {load}

* set by HIT, then cleared while HIT is still high
vhit HIT 0 pwl(0 0 1n 0 1.167n {vdd} {hit_fall} {vdd} {hit_fall + data_ramp} 0)
vhclr_n HCLR_N 0 pwl(0 0 0.3n 0 0.467n {vdd} 2n {vdd} 2.167n 0 {release - clock_ramp/2} 0 {release + clock_ramp/2} {vdd})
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
while index < $count
  let lead = $centre + (index - $count / 2) * $spacing
  alterparam lead = $&lead
  reset
  tran 2p 6.5n 0 5p
  wrdata clear_fall{$&index}.txt v(hclr_n) v(hit) v(q)
  echo "point $&index $&lead"
  destroy all
  let index = index + 1
end
quit
.endc
