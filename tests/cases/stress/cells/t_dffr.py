pins = ["D", "CLK", "R", "Q"]
