kind = "precharged"
clock = "PCLK"
probe = "X"
slews_ns = [0.02, 0.1]
loads_pf = [0.001, 0.01]
constraint_slews_ns = [0.02, 0.1, 0.5]

[outputs]
Y = "(A|B)&PCLK"
