* silent, prints no point
r1 a 0 1k
.op
.end
