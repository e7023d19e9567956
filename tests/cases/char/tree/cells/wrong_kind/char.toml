kind = "dynamic"
slews_ns = [0.02, 0.1]
loads_pf = [0.001, 0.01]

[outputs]
Y = "!(A&B)"
