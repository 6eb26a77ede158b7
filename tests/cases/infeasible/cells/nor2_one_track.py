pins = ["A", "B", "Y"]
sites = 5
tracks = [6]
