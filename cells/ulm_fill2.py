kind = "fill"
sites = 2
