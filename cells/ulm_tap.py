kind = "tap"
sites = 1
