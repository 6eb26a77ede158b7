pins = ["A", "B", "Y"]
tracks = [6]
