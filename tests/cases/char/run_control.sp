* bad expression in control
v1 a 0 1
r1 a 0 1k
.control
op
print i(v1)
let x = nosuch + 1
quit
.endc
.end
