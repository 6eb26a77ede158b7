pins = ["A", "X"]
