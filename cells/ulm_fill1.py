kind = "fill"
sites = 1
