# Test library of the Verilog views
[library]
cells = ["opwor_tap_1", "opwor_domino_or8_1"]
