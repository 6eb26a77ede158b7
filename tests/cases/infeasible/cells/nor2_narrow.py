pins = ["A", "B", "Y"]
sites = 2
