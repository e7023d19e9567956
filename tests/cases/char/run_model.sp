* undefined model
v1 a 0 1
d1 a b nodiode
r1 b 0 1k
.op
.end
