pins = ["A0", "A1", "A2", "A3", "CLK", "Y"]
