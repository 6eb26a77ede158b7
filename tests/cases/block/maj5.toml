inputs = ["S0", "S1", "S2", "S3", "S4"]
output = "M"
minterms = [7, 11, 13, 14, 15, 19, 21, 22, 23, 25, 26, 27, 28, 29, 30, 31]
