inputs = ["K0", "K1", "K2", "K3", "K4", "K5", "K6"]
output = "HIT"
minterms = [89]
