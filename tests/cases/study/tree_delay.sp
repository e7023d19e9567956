* Kit tree of the domino OR, A0 at the pin, delays by hand
xlow n0 a0 0 0 0 vdd 0 sg13g2_nor4_1
xhigh n1 0 0 0 0 vdd 0 sg13g2_nor4_1
xout y n0 n1 vdd 0 sg13g2_nand2_1
cload y 0 20f
vsupply vdd 0 {vdd}

* 100 ps from 20% to 80% is 166.67 ps from rail to rail
va0 a0 0 pwl(0 0 0.5n 0 0.66667n {vdd} 2.5n {vdd} 2.66667n 0)
.tran 0.5p 4.5n

.meas tran rise_delay trig v(a0) val='vdd/2' rise=1 targ v(y) val='vdd/2' rise=1
.meas tran fall_delay trig v(a0) val='vdd/2' fall=1 targ v(y) val='vdd/2' fall=1
