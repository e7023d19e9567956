* Tap slice bus load

.param tw=1n tr=100p
.param swing={vdd}

xdut PCLK CK RD HCLR_N RST_N EN_N VDD VSS opwor_tap_1

* rails
* VDD rises in window 0 and VSS pulses in window 7, so each is measured once.
vvdd VDD 0 pwl(0 0 {0*tw+tr} 0 {0*tw+2*tr} {vdd})
vvss VSS 0 pwl(0 0 {7*tw+tr} 0 {7*tw+2*tr} {swing} {7*tw+6*tr} {swing} {7*tw+7*tr} 0)

* buses, one window each
vpclk PCLK 0 pwl(0 0 {1*tw+tr} 0 {1*tw+2*tr} {swing} {1*tw+6*tr} {swing} {1*tw+7*tr} 0)
vck CK 0 pwl(0 0 {2*tw+tr} 0 {2*tw+2*tr} {swing} {2*tw+6*tr} {swing} {2*tw+7*tr} 0)
vrd RD 0 pwl(0 0 {3*tw+tr} 0 {3*tw+2*tr} {swing} {3*tw+6*tr} {swing} {3*tw+7*tr} 0)
vhclr HCLR_N 0 pwl(0 0 {4*tw+tr} 0 {4*tw+2*tr} {swing} {4*tw+6*tr} {swing} {4*tw+7*tr} 0)
vrst RST_N 0 pwl(0 0 {5*tw+tr} 0 {5*tw+2*tr} {swing} {5*tw+6*tr} {swing} {5*tw+7*tr} 0)
ven EN_N 0 pwl(0 0 {6*tw+tr} 0 {6*tw+2*tr} {swing} {6*tw+6*tr} {swing} {6*tw+7*tr} 0)

.tran 1p {8*tw} 0 5p

* integrate charge over each rise
.meas tran q_vdd integ i(vvdd) from={0*tw+0.5*tr} to={0*tw+4*tr}
.meas tran q_pclk integ i(vpclk) from={1*tw+0.5*tr} to={1*tw+4*tr}
.meas tran q_ck integ i(vck) from={2*tw+0.5*tr} to={2*tw+4*tr}
.meas tran q_rd integ i(vrd) from={3*tw+0.5*tr} to={3*tw+4*tr}
.meas tran q_hclr integ i(vhclr) from={4*tw+0.5*tr} to={4*tw+4*tr}
.meas tran q_rst integ i(vrst) from={5*tw+0.5*tr} to={5*tw+4*tr}
.meas tran q_en integ i(ven) from={6*tw+0.5*tr} to={6*tw+4*tr}
.meas tran q_vss integ i(vvss) from={7*tw+0.5*tr} to={7*tw+4*tr}

* probe the last window's end
* A run cut short must fail its figures instead of integrating a shorter window.
* Each figure adds zero times this probe, which fails when the window's end lies past the run.
.meas tran reach find v(VSS) at={7*tw+4*tr}

* convert to fF
* A source's current is positive into its plus node, so the charge it delivers is negated.
.meas tran rail_vdd_ff param='-q_vdd/swing*1e15+0*reach'
.meas tran rail_vss_ff param='-q_vss/swing*1e15+0*reach'
.meas tran cap_pclk_ff param='-q_pclk/swing*1e15+0*reach'
.meas tran cap_ck_ff param='-q_ck/swing*1e15+0*reach'
.meas tran cap_rd_ff param='-q_rd/swing*1e15+0*reach'
.meas tran cap_hclr_n_ff param='-q_hclr/swing*1e15+0*reach'
.meas tran cap_rst_n_ff param='-q_rst/swing*1e15+0*reach'
.meas tran cap_en_n_ff param='-q_en/swing*1e15+0*reach'

* pick the largest bus
* Compare magnitudes so that a negative, unphysical load fails the limit instead of hiding.
.meas tran bus_cap_ff param='max(max(max(abs(cap_pclk_ff),abs(cap_ck_ff)),max(abs(cap_rd_ff),abs(cap_hclr_n_ff))),max(abs(cap_rst_n_ff),abs(cap_en_n_ff)))+0*reach'

.end
