pins = ["A", "B", "Y"]
