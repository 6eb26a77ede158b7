pins = ["D", "WE", "RE", "RBL"]
