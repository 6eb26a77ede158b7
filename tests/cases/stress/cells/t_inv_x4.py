pins = ["A", "Y"]
