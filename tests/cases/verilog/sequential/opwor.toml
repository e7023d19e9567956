# Sequential test library
[library]
cells = ["seq_dff_1"]
