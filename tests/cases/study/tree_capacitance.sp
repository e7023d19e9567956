* Kit tree of the domino OR, charge into A0 and into a known 10 fF, each on an integrator
xlow n0 a0 0 0 0 vdd 0 sg13g2_nor4_1
xhigh n1 0 0 0 0 vdd 0 sg13g2_nor4_1
xout y n0 n1 vdd 0 sg13g2_nand2_1
cload y 0 20f
vsupply vdd 0 {vdd}
va0 a0 0 pwl(0 0 1n 0 1.16667n {vdd} 3n {vdd} 3.16667n 0)
vknown known 0 pwl(0 0 1n 0 1.16667n {vdd} 3n {vdd} 3.16667n 0)
cknown known 0 10f

* each source's current, copied into 1 pF
fgate qgate 0 va0 1
cqgate qgate 0 1p
fknown qknown 0 vknown 1
cqknown qknown 0 1p
.ic v(qgate)=0 v(qknown)=0
.tran 1p 2n

.meas tran gate_start find v(qgate) at=1n
.meas tran gate_end find v(qgate) at=1.8n
.meas tran known_start find v(qknown) at=1n
.meas tran known_end find v(qknown) at=1.8n
.meas tran gate_farads param='(gate_end-gate_start)*1e-12/vdd'
.meas tran known_farads param='(known_end-known_start)*1e-12/vdd'
