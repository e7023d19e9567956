kind = "combinational"
slews_ns = [0.02]
loads_pf = [0.001, 0.01]

[outputs]
Y = "!(A&B)"
