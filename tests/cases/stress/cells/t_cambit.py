pins = ["D", "WE", "SL", "SLN", "ML"]
