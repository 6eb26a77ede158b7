kind = "fill"
sites = 4
