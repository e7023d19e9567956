* counter bit: SI rises at a swept lead before the rise of CK, in one run
* The run deck sets vdd, data and clock (20% to 80% slews), load, centre, count and spacing (leads in s).
* Run k has SI's 50% point centre + (k - count/2) * spacing before CK's, and the last run leads by 1 ns.

.param data_ramp={data/0.6}
.param clock_ramp={clock/0.6}
.param lead=0
.param clock_start={2n + data_ramp + max(lead, 0)}
.param clock_middle={clock_start + clock_ramp/2}
.param data_start={clock_middle - lead - data_ramp/2}

xdut T SI Q TO PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_count_bit_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
cload Q 0 {load}
cload_to TO 0 {load}

* clear, then shift mode with SI rising once
vrst_n RST_N 0 pwl(0 0 0.5n 0 0.667n {vdd})
vrd RD 0 {vdd}
vt T 0 0
vsi SI 0 pwl(0 0 {data_start} 0 {data_start + data_ramp} {vdd})
vck CK 0 pwl(0 0 {clock_start} 0 {clock_start + clock_ramp} {vdd})
vpclk PCLK 0 0
vhclr_n HCLR_N 0 0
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
  let lead = $centre + (index - $count / 2) * $spacing
  if index = $count
    let lead = 1e-9
  end
  alterparam lead = $&lead
  reset
  tran 2p 6n 0 5p
  wrdata sweep{$&index}.txt v(ck) v(si) v(q)
  echo "point $&index $&lead"
  destroy all
  let index = index + 1
end
quit
.endc
