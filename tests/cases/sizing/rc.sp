* rc, an RC sweep
v1 a 0 pwl(0 0 0.1n {vdd})
r1 a b 1k
c1 b 0 1p
.csparam supply={vdd}
.control
let level = 0.5*supply
foreach resistance 1k 2k
 alter r1 = $resistance
 tran 1p 8n
 meas tran delay when v(b)=$&level rise=1
 echo "point r $resistance delay $&delay"
end
.endc
.end
