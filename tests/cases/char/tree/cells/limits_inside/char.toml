kind = "combinational"
slews_ns = [0.005, 5.0]
loads_pf = [0.0001, 2.0]

[outputs]
Y = "!(A&B)"
