* Kit tree of the domino OR, supply charge integrated on a capacitor
xlow n0 a0 0 0 0 vdd 0 sg13g2_nor4_1
xhigh n1 0 0 0 0 vdd 0 sg13g2_nor4_1
xout y n0 n1 vdd 0 sg13g2_nand2_1
cload y 0 20f
vsupply vdd 0 {vdd}
va0 a0 0 pwl(0 0 1n 0 1.16667n {vdd} 3n {vdd} 3.16667n 0)

* The supply's current, copied into 1 pF, leaves the delivered charge as a voltage.
fsense q 0 vsupply 1
cq q 0 1p
.ic v(q)=0
.tran 1p 5.5n

.meas tran q_start find v(q) at=1n
.meas tran q_end find v(q) at=5n
.meas tran cycle_energy param='vdd*(q_end-q_start)*1e-12'
