pins = ["D", "CLK", "Q"]
